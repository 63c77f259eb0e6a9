Rest frequency of the P ring against the frequency trim code, one half channel

.include parts.sp

* SOLVER
* KLU solves the extracted blocks' coupling capacitances in about half the time of
* ngspice's default solver. It breaks .noise, which this deck does not run.
.option klu

* FIXED CODE AND STEPS
.param gain_code=7 $ the typical part's trim; the replica follows it, so the rest current barely moves
.param first=1.2u $ code 0 is held while the bias comes up after en
.param step=0.4u $ every later code; at 0.3 us the bias tail left the last window about 0.1 % low

* SUPPLIES
vboard board_vdd 0 {vdd}
xpackage board_vdd 0 vdd vss package
vbench vdd_bench 0 {vdd}
vlogic vdd_logic 0 {vdd}

* REFERENCE CURRENT
xreference iref vdd_bench 0 reference

* TRIM PINS
* Code k is on the pins from first+(k-1)*step, counting up from 0 to 15, and
* every bit moves within the same 1 ns edge.
vgain0 gain_trim0 0 {vdd*(gain_code-2*floor(gain_code/2))}
vgain1 gain_trim1 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain_trim2 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
vgain3 gain_trim3 0 {vdd*(floor(gain_code/8)-2*floor(gain_code/16))}
vfreq0 freq_trim0 0 pulse(0 {vdd} {first} 1n 1n {step-1e-9} {2*step})
vfreq1 freq_trim1 0 pulse(0 {vdd} {first+step} 1n 1n {2*step-1e-9} {4*step})
vfreq2 freq_trim2 0 pulse(0 {vdd} {first+3*step} 1n 1n {4*step-1e-9} {8*step})
vfreq3 freq_trim3 0 pulse(0 {vdd} {first+7*step} 1n 1n {8*step-1e-9} {16*step})

* ENABLE AND SETTLE
ven en_pattern 0 pwl(0 0 5n 0 6n {vdd})
xen en_pattern en vdd_logic 0 logic_driver
* settle stays high for the whole run, so the inputs follow vcm as the code
* steps. Once released, the inputs would keep their level for milliseconds.
vsettle settle_pattern 0 {vdd}
xsettle settle_pattern settle vdd_logic 0 logic_driver

* MICROPHONE
vmic_p mic_p 0 0
vmic_n mic_n 0 0
cmic_p mic_p inp 2p
cmic_n mic_n inn 2p

* HALF CHANNEL
* The N ring is left out, so its transconductor drain carries no current and sits
* near vdd. The P ring then misses only the N ring's pull through the shared
* supply, which the whole-channel benches show.
xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss transconductor
xring ring_p phase_p0 phase_p1 phase_p2 phase_p3 phase_p4 phase_p5 phase_p6 phase_p7 phase_p8 phase_p9 phase_p10
+ en vdd vss ring
xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd vss mirror
xbias irep inp inn vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss bias

* ESTIMATED WIRE LOADS
cw_ring_p ring_p vss 20f
cw_ring_n ring_n vss 20f
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_vcm vcm vss 10f
cw_irep irep vss 10f

* CAPTURE LOADS
xload_p0 phase_p0 vdd_logic 0 capture_load
xload_p1 phase_p1 vdd_logic 0 capture_load
xload_p2 phase_p2 vdd_logic 0 capture_load
xload_p3 phase_p3 vdd_logic 0 capture_load
xload_p4 phase_p4 vdd_logic 0 capture_load
xload_p5 phase_p5 vdd_logic 0 capture_load
xload_p6 phase_p6 vdd_logic 0 capture_load
xload_p7 phase_p7 vdd_logic 0 capture_load
xload_p8 phase_p8 vdd_logic 0 capture_load
xload_p9 phase_p9 vdd_logic 0 capture_load
xload_p10 phase_p10 vdd_logic 0 capture_load

.save v(phase_p0) v(ring_p) v(vcm) v(freq_trim0) v(freq_trim1) v(freq_trim2) v(freq_trim3)

.control
tran 1n 7.2u 0 0.5n
wrdata waves.txt v(phase_p0) v(ring_p) v(vcm) v(freq_trim0) v(freq_trim1) v(freq_trim2) v(freq_trim3)
.endc
.end
