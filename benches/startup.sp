Start-up of both rings from the enable edge

.include parts.sp

* SOLVER
* KLU solves the extracted blocks' coupling capacitances in about half the time of
* ngspice's default solver. It breaks .noise, which this deck does not run.
.option klu
.include ../spice/channel.sp

* FIXED CODES
.param gain_code=0 $ most degeneration, the largest replica resistors in the bias
.param freq_code=0 $ least reference current into the mirror and bias, the slowest start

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
* en rises just after a clk edge (clk rises at 10 ns and every 333 ns after), so
* settle falls on the fourth edge at 1343 ns, the latest release.
ven en_pattern 0 pwl(0 0 20n 0 21n {vdd})
xen en_pattern en vdd_logic 0 logic_driver
vsettle settle_pattern 0 pwl(0 {vdd} 1343n {vdd} 1344n 0)
xsettle settle_pattern settle vdd_logic 0 logic_driver

* MICROPHONE
vmic_p mic_p 0 0
vmic_n mic_n 0 0
cmic_p mic_p inp 2p
cmic_n mic_n inn 2p

* CHANNEL
xchannel inp inn iref en settle gain_trim0 gain_trim1 gain_trim2 gain_trim3
+ freq_trim0 freq_trim1 freq_trim2 freq_trim3
+ phase_p0 phase_p1 phase_p2 phase_p3 phase_p4 phase_p5 phase_p6 phase_p7 phase_p8 phase_p9 phase_p10
+ phase_n0 phase_n1 phase_n2 phase_n3 phase_n4 phase_n5 phase_n6 phase_n7 phase_n8 phase_n9 phase_n10
+ vdd vss channel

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

.save v(phase_p0) v(phase_n0) v(en) v(settle)

.control
tran 1n 2320n 0 0.5n
wrdata waves.txt v(phase_p0) v(phase_n0) v(en) v(settle)
.endc
.end
