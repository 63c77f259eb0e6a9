Differential ring frequency over a staircase from -340 to +340 mV at the source

.include parts.sp

* SOLVER
* KLU solves the extracted blocks' coupling capacitances in about half the time of
* ngspice's default solver. It breaks .noise, which this deck does not run.
.option klu
.include ../spice/channel.sp

* FIXED CODES
.param gain_code=15 $ least degeneration, so the widest current swing through the rings
.param freq_code=8 $ middle of the mirror's range, a typical part's rest current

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
.ic v(xchannel.xrp.node0)=0 v(xchannel.xrn.node0)=0

* MICROPHONE
* The rings run steadily within 60 ns, so the staircase starts at 100 ns.
* Each level is held 250 ns, and the last one until the end of the run at 2450 ns,
* so that the slower ring at slow (8.5 MHz) still shows two edges after settling.
vmic_p mic_p 0 pwl(0 0 100n 0 101n -0.17 350n -0.17 351n -0.11 600n -0.11 601n -0.05 850n -0.05
+ 851n -0.005 1100n -0.005 1101n 0 1350n 0 1351n 0.005 1600n 0.005 1601n 0.05
+ 1850n 0.05 1851n 0.11 2100n 0.11 2101n 0.17)
vmic_n mic_n 0 pwl(0 0 100n 0 101n 0.17 350n 0.17 351n 0.11 600n 0.11 601n 0.05 850n 0.05 851n 0.005
+ 1100n 0.005 1101n 0 1350n 0 1351n -0.005 1600n -0.005 1601n -0.05 1850n -0.05
+ 1851n -0.11 2100n -0.11 2101n -0.17)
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

.save v(phase_p0) v(phase_n0) v(mic_p) v(mic_n)

.control
tran 1n 2450n 0 0.5n
wrdata waves.txt v(phase_p0) v(phase_n0) v(mic_p) v(mic_n)
.endc
.end
