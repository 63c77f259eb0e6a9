* OPTIONS
* Every transient also limits its step to 0.5 ns. Without the limit a few mismatch
* samples stopped on a too-small timestep at the package node as the rings started,
* with trapezoidal and with Gear integration alike.
.option method=trap reltol=1e-3

* LOGIC CELLS
.subckt bench_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u $ twice the NMOS for equal edges
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u $ small logic cell
.ends bench_inverter

.subckt capture_load a vdd vss
xflop a y vdd vss bench_inverter
cw a vss 5f $ route to the quantizer's capture flop
.ends capture_load

.subckt logic_driver a y vdd vss
xfirst a middle vdd vss bench_inverter
xsecond middle y vdd vss bench_inverter
.ends logic_driver

* PACKAGE
* The decoupling is split in two so the bond inductance cannot ring with it: a
* small bare array for the fastest edges, and the bulk behind a resistor near
* the characteristic impedance of 2 nH against 73 pF.
.subckt package board_vdd board_vss vdd vss
rlead_vdd board_vdd bond_vdd 0.3 $ bond wire and package lead
llead_vdd bond_vdd vdd 1n
rlead_vss board_vss bond_vss 0.3
llead_vss bond_vss vss 1n
xbare vdd vss cap_cmim w=60u l=60u $ 5.4 pF
xbulk0 vdd damp cap_cmim w=150u l=150u $ 34 pF
xbulk1 vdd damp cap_cmim w=150u l=150u $ 34 pF
xdamp damp vss vss rppd w=50u l=1u $ about 6.6 Ohm with contacts, peak impedance 7.7 Ohm
.ends package

* REFERENCE CURRENT
* 5 uA into iref from a PMOS source, which cannot lift the pin past its supply.
.subckt reference iref vdd vss
iset set vss dc 5u
xset set set vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long channel for output resistance
xsource iref set vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ciref iref vss 1p $ pad and route
.ends reference

* CLOCK
.subckt clock clk vss params: delay=10n
vsource source vss pulse(0 {vdd} {delay} 1n 1n {0.5/3e6-1n} {1/3e6})
rsource source clk 50
cpin clk vss 10f
.ends clock

* QUANTIZER IN D_COSIM
* Icarus hands d_cosim the module's ports in declaration order, buses from the top bit
* down. The bridges switch at half supply with 2 ps of delay, because the quantizer
* samples ring phases that move by one step in about 1.5 ns.
.subckt quantizer_cosim clk rst_n en test_mode ring_select
+ phase_p10 phase_p9 phase_p8 phase_p7 phase_p6 phase_p5 phase_p4 phase_p3 phase_p2 phase_p1 phase_p0
+ phase_n10 phase_n9 phase_n8 phase_n7 phase_n6 phase_n5 phase_n4 phase_n3 phase_n2 phase_n1 phase_n0
+ settle data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ vdd vss
abridge_in [clk rst_n en test_mode ring_select
+ phase_p10 phase_p9 phase_p8 phase_p7 phase_p6 phase_p5 phase_p4 phase_p3 phase_p2 phase_p1 phase_p0
+ phase_n10 phase_n9 phase_n8 phase_n7 phase_n6 phase_n5 phase_n4 phase_n3 phase_n2 phase_n1 phase_n0]
+ [d_clk d_rst_n d_en d_test_mode d_ring_select
+ d_phase_p10 d_phase_p9 d_phase_p8 d_phase_p7 d_phase_p6 d_phase_p5 d_phase_p4 d_phase_p3 d_phase_p2 d_phase_p1 d_phase_p0
+ d_phase_n10 d_phase_n9 d_phase_n8 d_phase_n7 d_phase_n6 d_phase_n5 d_phase_n4 d_phase_n3 d_phase_n2 d_phase_n1 d_phase_n0]
+ to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p

aquantizer [d_clk d_rst_n d_en d_test_mode d_ring_select
+ d_phase_p10 d_phase_p9 d_phase_p8 d_phase_p7 d_phase_p6 d_phase_p5 d_phase_p4 d_phase_p3 d_phase_p2 d_phase_p1 d_phase_p0
+ d_phase_n10 d_phase_n9 d_phase_n8 d_phase_n7 d_phase_n6 d_phase_n5 d_phase_n4 d_phase_n3 d_phase_n2 d_phase_n1 d_phase_n0]
+ [d_settle d_data12 d_data11 d_data10 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid]
+ quantizer_rtl
.model quantizer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/quantizer.vvp"] delay=1p

abridge_out [d_settle d_data12 d_data11 d_data10 d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid]
+ [settle_logic data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

xsettle settle_logic settle vdd vss logic_driver
.ends quantizer_cosim
