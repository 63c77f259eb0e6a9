Test-mode 16-period count of the P ring against its transient phase

.include parts.sp

* SOLVER
* KLU solves the extracted blocks' coupling capacitances in about half the time of
* ngspice's default solver. It breaks .noise, which this deck does not run.
.option klu

* FIXED CODES
.param gain_code=8 $ middle of the range, where the tester reads an untrimmed part
.param freq_code=8 $ middle of the range, where the tester reads an untrimmed part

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

* CLOCK, RESET AND MODE
* clk rises at 10 ns and every 333 ns after, and the reset synchroniser lets go on the
* second edge. en is high and the bias's settle pin low from the start, so the run
* begins at the front end's operating point. The quantizer's own settle output, which
* drives a load here, falls on the sixth edge at 1677 ns and starts the sums.
* rst_n starts high and is pulsed low, because Icarus sees no falling edge on a pin
* that is low from the start, and the quantizer would then never reset.
xclock clk 0 clock delay=10n
vreset rst_pattern 0 pwl(0 {vdd} 1n {vdd} 2n 0 4n 0 5n {vdd})
xreset rst_pattern rst_n vdd_logic 0 logic_driver
vtest test_mode 0 {vdd}
vselect ring_select 0 0 $ P ring
ven en_pattern 0 {vdd}
xen en_pattern en vdd_logic 0 logic_driver
vsettle settle_pattern 0 0
xsettle settle_pattern settle vdd_logic 0 logic_driver
* Each ring is held at node0 for the operating point only, so it starts at once.
.ic v(xring.node0)=0

* MICROPHONE
vmic_p mic_p 0 0
vmic_n mic_n 0 0
cmic_p mic_p inp 2p
cmic_n mic_n inn 2p

* HALF CHANNEL
* The N half's drain is left without its ring, so it carries no current and sits
* near vdd, which changes neither the bias nor the P ring.
xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss transconductor
xring ring_p phase_p0 phase_p1 phase_p2 phase_p3 phase_p4 phase_p5 phase_p6 phase_p7 phase_p8 phase_p9 phase_p10 en vdd vss ring
xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd vss mirror
xbias irep inp inn vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss bias
cw_ring_p ring_p vss 20f $ as in the channel
cw_ring_n ring_n vss 20f
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_vcm vcm vss 10f
cw_irep irep vss 10f

* QUANTIZER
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
vidle idle 0 0 $ N ring phases held low
xquantizer clk rst_n en test_mode ring_select
+ phase_p10 phase_p9 phase_p8 phase_p7 phase_p6 phase_p5 phase_p4 phase_p3 phase_p2 phase_p1 phase_p0
+ idle idle idle idle idle idle idle idle idle idle idle
+ settle_quantizer data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ vdd_logic 0 quantizer_cosim
xsettle_load settle_quantizer vdd_logic 0 capture_load

.save v(phase_p0) v(clk) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12)

.control
* The first sum is registered on the 24th clk edge and read at the next falling edge.
tran 1n 7900n 0 0.5n
wrdata waves.txt v(phase_p0) v(clk) v(valid) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9) v(data10) v(data11) v(data12)
.endc
.end
