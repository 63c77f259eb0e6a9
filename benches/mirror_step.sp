Mirror output current at every frequency trim code

.include parts.sp

* SUPPLIES
vvdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* REFERENCE CURRENT
xreference iref vdd_bench 0 reference

* TRIM PINS AND ENABLE
* The DC sweep of vcode steps through the codes, and each pin takes its bit of it.
ven en 0 {vdd}
vcode code 0 0
bfreq0 freq_trim0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor(v(code)/2+0.25))
bfreq1 freq_trim1 0 v = {vdd}*(floor(v(code)/2+0.25) - 2*floor(v(code)/4+0.125))
bfreq2 freq_trim2 0 v = {vdd}*(floor(v(code)/4+0.125) - 2*floor(v(code)/8+0.0625))
bfreq3 freq_trim3 0 v = {vdd}*(floor(v(code)/8+0.0625) - 2*floor(v(code)/16+0.03125))

xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd 0 mirror

* BIAS INPUT
* The bias's connect switch and replica diode, with its resistors at gain code 8 (the
* base and branch 3 with its switch), hold irep where the bias holds it. The copy
* branch is left out, so vcm sits a little higher here than in the bias.
vsense load irep 0
xconnect load vdd vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreplica vcm vcm source source sg13_lv_pmos w=10u l=0.2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xbase vdd source vdd rppd w=0.5u l=25.06u
xswitch3 top3 0 vdd vdd sg13_lv_pmos w=3.67u l=0.13u ng=1 as=1.248p ad=1.248p ps=8.02u pd=8.02u
xbranch3 top3 source vdd rppd w=0.5u l=44.83u
cw_irep irep 0 10f

.control
set num_threads=1
dc vcode 0 15 1
print v(freq_trim3) v(freq_trim2) v(freq_trim1) v(freq_trim0) i(vsense) v(irep) v(xmirror.sum)
let current = i(vsense)
let step = 100*(current[1,15] - current[0,14])/current[0,14]
print step
.endc
.end
