Analog supply power of the channel at rest, whole and by block

.include parts.sp

* SOLVER
* KLU solves the extracted blocks' coupling capacitances in about half the time of
* ngspice's default solver. It breaks .noise, which this deck does not run.
.option klu

* FIXED CODES
* The row is held at frequency code 15, the most mirror current, so no trimmed part
* draws more. A second run at code 8, the code that the production trim picks at
* typical, gives the power of a trimmed part.
.param gain_code=8 $ the rest current does not depend on it, so the nominal code
.param freq_code=15

* SUPPLIES
vboard board_vdd 0 {vdd}
xpackage board_vdd 0 vdd vss package
vbench vdd_bench 0 {vdd}
vlogic vdd_logic 0 {vdd}

* REFERENCE CURRENT
xreference iref vdd_bench 0 reference

* TRIM PINS
vgain0 gain_trim0 0 {vdd*(gain_code-2*floor(gain_code/2))}
vgain1 gain_trim1 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain_trim2 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
vgain3 gain_trim3 0 {vdd*(floor(gain_code/8)-2*floor(gain_code/16))}
vfreq0 freq_trim0 0 {vdd*(freq_code-2*floor(freq_code/2))}
vfreq1 freq_trim1 0 {vdd*(floor(freq_code/2)-2*floor(freq_code/4))}
vfreq2 freq_trim2 0 {vdd*(floor(freq_code/4)-2*floor(freq_code/8))}
vfreq3 freq_trim3 0 {vdd*(floor(freq_code/8)-2*floor(freq_code/16))}

* ENABLE AND SETTLE
* en is high and settle low from the start, so the run begins at the front end's
* operating point, with the inputs above vcm by their DC error as in a settled part.
ven en_pattern 0 {vdd}
xen en_pattern en vdd_logic 0 logic_driver
vsettle settle_pattern 0 0
xsettle settle_pattern settle vdd_logic 0 logic_driver
* Each ring is held at node0 for the operating point only, so it starts at once.
.ic v(xrp.node0)=0 v(xrn.node0)=0

* MICROPHONE
vmic_p mic_p 0 0
vmic_n mic_n 0 0
cmic_p mic_p inp 2p
cmic_n mic_n inn 2p

* CHANNEL, BLOCK BY BLOCK
* The channel's blocks as in spice/channel.sp, each fed from the packaged vdd through
* its own zero-volt source, which reads its share of the supply current.
vsupply_gm vdd vdd_gm 0
vsupply_mirror vdd vdd_mirror 0
vsupply_bias vdd vdd_bias 0
vsupply_rp vdd vdd_rp 0
vsupply_rn vdd vdd_rn 0
xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd_gm vss transconductor
xrp ring_p phase_p0 phase_p1 phase_p2 phase_p3 phase_p4 phase_p5 phase_p6 phase_p7 phase_p8 phase_p9 phase_p10 en vdd_rp vss ring
xrn ring_n phase_n0 phase_n1 phase_n2 phase_n3 phase_n4 phase_n5 phase_n6 phase_n7 phase_n8 phase_n9 phase_n10 en vdd_rn vss ring
xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd_mirror vss mirror
xbias irep inp inn vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd_bias vss bias
cw_ring_p ring_p vss 20f $ as in the channel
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
xload_n0 phase_n0 vdd_logic 0 capture_load
xload_n1 phase_n1 vdd_logic 0 capture_load
xload_n2 phase_n2 vdd_logic 0 capture_load
xload_n3 phase_n3 vdd_logic 0 capture_load
xload_n4 phase_n4 vdd_logic 0 capture_load
xload_n5 phase_n5 vdd_logic 0 capture_load
xload_n6 phase_n6 vdd_logic 0 capture_load
xload_n7 phase_n7 vdd_logic 0 capture_load
xload_n8 phase_n8 vdd_logic 0 capture_load
xload_n9 phase_n9 vdd_logic 0 capture_load
xload_n10 phase_n10 vdd_logic 0 capture_load

.save i(vboard) i(vsupply_gm) i(vsupply_mirror) i(vsupply_bias) i(vsupply_rp) i(vsupply_rn) v(phase_p0) v(phase_n0)

.control
tran 1n 500n 0 0.5n
wrdata waves.txt i(vboard) i(vsupply_gm) i(vsupply_mirror) i(vsupply_bias) i(vsupply_rp) i(vsupply_rn) v(phase_p0) v(phase_n0)
alterparam freq_code=8
reset
tran 1n 500n 0 0.5n
wrdata waves_trimmed.txt i(vboard) i(vsupply_gm) i(vsupply_mirror) i(vsupply_bias) i(vsupply_rp) i(vsupply_rn) v(phase_p0) v(phase_n0)
.endc
.end
