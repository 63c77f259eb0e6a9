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
* The bias's connect switch and replica diode hold irep where the bias holds it. Its
* resistors are set to gain code 8, the middle of the range (the base and branch 3
* through its switch). The copy branch, a tenth of the replica's current, is left
* out, which puts vcm some 10 to 20 mV above the bias's own.
vsense load irep 0
xconnect load vdd vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreplica vcm vcm source source sg13_lv_pmos w=10u l=0.2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u
xreplica_base vdd source vdd rppd w=0.5u l=25.06u
xreplica_switch3 top3 0 vdd vdd sg13_lv_pmos w=3.67u l=0.13u ng=1 as=1.248p ad=1.248p ps=8.02u pd=8.02u
xreplica_branch3 top3 source vdd rppd w=0.5u l=44.83u

* TOLERANCES
* The drain of a bit whose switch is open floats on leakage, and at the shared
* bench tolerance (reltol=1e-3) the code-0 current came out up to 1 % off. These
* settle every code, and ten times tighter ones move the steps by under 0.001 %.
.option reltol=1e-7 abstol=1e-16 vntol=1e-10

.control
set num_threads=1
dc vcode 0 15 1
let current = i(vsense)
if (length(current) ne 16) or (vecmin(current) le 0)
  echo "mirror_step: the sweep gave no current at some code, no figures printed"
else
  * rise from each code to the next, as a share of the lower code's current
  let step = 100*(current[1,15] - current[0,14])/current[0,14]
  let value = vecmax(step)
  echo "step_max_pct = $&value"
  let value = vecmin(step)
  echo "step_min_pct = $&value"
  let value = current[0]*1e6
  echo "current_code0_ua = $&value"
  let value = current[15]*1e6
  echo "current_code15_ua = $&value"
  let value = vecmin(v(irep))
  echo "irep_min_v = $&value"
end
.endc
.end
