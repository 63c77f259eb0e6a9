.subckt bias irep inp inn vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss

* TRIM AND SETTLE INVERTERS
xinv0_p trim_b0 gain_trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv0_n trim_b0 gain_trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xinv1_p trim_b1 gain_trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv1_n trim_b1 gain_trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xinv2_p trim_b2 gain_trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv2_n trim_b2 gain_trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xinv3_p trim_b3 gain_trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv3_n trim_b3 gain_trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xinv_settle_p settle_b settle vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv_settle_n settle_b settle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter

* REPLICA HALF, RESISTORS 5.455 TIMES THE TRANSCONDUCTOR'S
* Each resistor is drawn as equal 0.5 um strips in series. The segment lengths allow
* for the contact resistance of every head, which does not scale with length, so
* each total and the ratio hold as for the transconductor's strips.
xbase1 vdd base_1 vdd rppd w=0.5u l=12.395u $ base resistor times 5.455, segment 1 of 2
xbase2 base_1 source vdd rppd w=0.5u l=12.395u $ base resistor times 5.455, segment 2 of 2
xswitch3 top3 trim_b3 vdd vdd sg13_lv_pmos w=3.67u l=0.13u ng=1 as=1.248p ad=1.248p ps=8.02u pd=8.02u $ branch switch width over 5.455
xbranch3_1 top3 branch3_1 vdd rppd w=0.5u l=11.005u $ branch resistor times 5.455, segment 1 of 4
xbranch3_2 branch3_1 branch3_2 vdd rppd w=0.5u l=11.005u $ branch resistor times 5.455, segment 2 of 4
xbranch3_3 branch3_2 branch3_3 vdd rppd w=0.5u l=11.005u $ branch resistor times 5.455, segment 3 of 4
xbranch3_4 branch3_3 source vdd rppd w=0.5u l=11.005u $ branch resistor times 5.455, segment 4 of 4
xswitch2 top2 trim_b2 vdd vdd sg13_lv_pmos w=1.83u l=0.13u ng=1 as=0.622p ad=0.622p ps=4.34u pd=4.34u $ branch switch width over 5.455
xbranch2_1 top2 branch2_1 vdd rppd w=0.5u l=10.97u $ branch resistor times 5.455, segment 1 of 8
xbranch2_2 branch2_1 branch2_2 vdd rppd w=0.5u l=10.97u $ branch resistor times 5.455, segment 2 of 8
xbranch2_3 branch2_2 branch2_3 vdd rppd w=0.5u l=10.97u $ branch resistor times 5.455, segment 3 of 8
xbranch2_4 branch2_3 branch2_4 vdd rppd w=0.5u l=10.97u $ branch resistor times 5.455, segment 4 of 8
xbranch2_5 branch2_4 branch2_5 vdd rppd w=0.5u l=10.97u $ branch resistor times 5.455, segment 5 of 8
xbranch2_6 branch2_5 branch2_6 vdd rppd w=0.5u l=10.97u $ branch resistor times 5.455, segment 6 of 8
xbranch2_7 branch2_6 branch2_7 vdd rppd w=0.5u l=10.97u $ branch resistor times 5.455, segment 7 of 8
xbranch2_8 branch2_7 source vdd rppd w=0.5u l=10.97u $ branch resistor times 5.455, segment 8 of 8
xswitch1 top1 trim_b1 vdd vdd sg13_lv_pmos w=0.92u l=0.13u ng=1 as=0.313p ad=0.313p ps=2.52u pd=2.52u $ branch switch width over 5.455
xbranch1_1 top1 branch1_1 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 1 of 16
xbranch1_2 branch1_1 branch1_2 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 2 of 16
xbranch1_3 branch1_2 branch1_3 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 3 of 16
xbranch1_4 branch1_3 branch1_4 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 4 of 16
xbranch1_5 branch1_4 branch1_5 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 5 of 16
xbranch1_6 branch1_5 branch1_6 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 6 of 16
xbranch1_7 branch1_6 branch1_7 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 7 of 16
xbranch1_8 branch1_7 branch1_8 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 8 of 16
xbranch1_9 branch1_8 branch1_9 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 9 of 16
xbranch1_10 branch1_9 branch1_10 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 10 of 16
xbranch1_11 branch1_10 branch1_11 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 11 of 16
xbranch1_12 branch1_11 branch1_12 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 12 of 16
xbranch1_13 branch1_12 branch1_13 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 13 of 16
xbranch1_14 branch1_13 branch1_14 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 14 of 16
xbranch1_15 branch1_14 branch1_15 vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 15 of 16
xbranch1_16 branch1_15 source vdd rppd w=0.5u l=10.965u $ branch resistor times 5.455, segment 16 of 16
xswitch0 top0 trim_b0 vdd vdd sg13_lv_pmos w=0.46u l=0.13u ng=1 as=0.156p ad=0.156p ps=1.6u pd=1.6u $ branch switch width over 5.455
xbranch0_1 top0 branch0_1 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 1 of 32
xbranch0_2 branch0_1 branch0_2 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 2 of 32
xbranch0_3 branch0_2 branch0_3 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 3 of 32
xbranch0_4 branch0_3 branch0_4 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 4 of 32
xbranch0_5 branch0_4 branch0_5 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 5 of 32
xbranch0_6 branch0_5 branch0_6 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 6 of 32
xbranch0_7 branch0_6 branch0_7 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 7 of 32
xbranch0_8 branch0_7 branch0_8 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 8 of 32
xbranch0_9 branch0_8 branch0_9 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 9 of 32
xbranch0_10 branch0_9 branch0_10 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 10 of 32
xbranch0_11 branch0_10 branch0_11 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 11 of 32
xbranch0_12 branch0_11 branch0_12 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 12 of 32
xbranch0_13 branch0_12 branch0_13 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 13 of 32
xbranch0_14 branch0_13 branch0_14 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 14 of 32
xbranch0_15 branch0_14 branch0_15 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 15 of 32
xbranch0_16 branch0_15 branch0_16 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 16 of 32
xbranch0_17 branch0_16 branch0_17 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 17 of 32
xbranch0_18 branch0_17 branch0_18 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 18 of 32
xbranch0_19 branch0_18 branch0_19 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 19 of 32
xbranch0_20 branch0_19 branch0_20 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 20 of 32
xbranch0_21 branch0_20 branch0_21 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 21 of 32
xbranch0_22 branch0_21 branch0_22 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 22 of 32
xbranch0_23 branch0_22 branch0_23 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 23 of 32
xbranch0_24 branch0_23 branch0_24 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 24 of 32
xbranch0_25 branch0_24 branch0_25 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 25 of 32
xbranch0_26 branch0_25 branch0_26 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 26 of 32
xbranch0_27 branch0_26 branch0_27 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 27 of 32
xbranch0_28 branch0_27 branch0_28 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 28 of 32
xbranch0_29 branch0_28 branch0_29 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 29 of 32
xbranch0_30 branch0_29 branch0_30 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 30 of 32
xbranch0_31 branch0_30 branch0_31 vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 31 of 32
xbranch0_32 branch0_31 source vdd rppd w=0.5u l=10.9u $ branch resistor times 5.455, segment 32 of 32
xreplica vcm vcm source source sg13_lv_pmos w=10u l=0.2u ng=2 as=3.4p ad=1.7p ps=21.36u pd=10.68u $ two fingers of the input pair
xcopy copy vcm source source sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ counted in the 5.455 ratio
xcopy_cascode nbias vcm copy copy sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u $ wide, holds the copy drain to vcm
xconnect irep en vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the mirror path while disabled
xpullup vcm en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input pair off while disabled

* TRACKER CURRENTS, UNITS OF 0.5/4 UM
xsink_diode nbias nbias vss vss sg13_lv_nmos w=40u l=4u ng=80 as=13.6p ad=13.6p ps=134.4u pd=134.4u $ 80 units take the copy current
xsink_p gate_p nbias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit
xsink_n gate_n nbias vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit
xsink_up pbias nbias vss vss sg13_lv_nmos w=3u l=4u ng=6 as=1.02p ad=1.02p ps=10.08u pd=10.08u $ six units
xsource_diode pbias pbias vdd vdd sg13_lv_pmos w=3u l=4u ng=6 as=1.02p ad=1.02p ps=10.08u pd=10.08u $ six units
xsource_p follow_p pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=3 as=0.51p ad=0.51p ps=5.04u pd=5.04u $ three units, follower plus reference
xsource_n follow_n pbias vdd vdd sg13_lv_pmos w=1.5u l=4u ng=3 as=0.51p ad=0.51p ps=5.04u pd=5.04u $ three units, follower plus reference

* P PSEUDO-RESISTOR
* The gate follows the middle node through a translinear loop, so the element
* stays symmetric under a large swing. All loop devices share one length, so
* the pair's current tracks the sink over temperature.
xouter_p vcm gate_p middle_p middle_p sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ back-to-back pair, vcm side
xinner_p inp gate_p middle_p middle_p sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ back-to-back pair, input side
xfollow_p vss middle_p follow_p follow_p sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, sets the current ratio
xdrop_p level_p level_p follow_p follow_p sg13_lv_pmos w=11u l=0.5u ng=2 as=3.74p ad=3.74p ps=23.36u pd=23.36u $ wide, sets the current ratio
xref_p gate_p gate_p level_p level_p sg13_lv_pmos w=11u l=0.5u ng=2 as=3.74p ad=3.74p ps=23.36u pd=23.36u $ reference diode of the pair
xcap_p middle_p vss cap_cmim w=1.25u l=1.25u $ 2.5 fF holds the gate loop 8 dB under unity and its start-up under 20 us at slow, a MIM because a MOS gate would leak into the input
xsettle_np inp settle vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on at slow with vcm mid-rail
xsettle_pp inp settle_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes vdd while disabled

* N PSEUDO-RESISTOR
xouter_n vcm gate_n middle_n middle_n sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ back-to-back pair, vcm side
xinner_n inn gate_n middle_n middle_n sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ back-to-back pair, input side
xfollow_n vss middle_n follow_n follow_n sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, sets the current ratio
xdrop_n level_n level_n follow_n follow_n sg13_lv_pmos w=11u l=0.5u ng=2 as=3.74p ad=3.74p ps=23.36u pd=23.36u $ wide, sets the current ratio
xref_n gate_n gate_n level_n level_n sg13_lv_pmos w=11u l=0.5u ng=2 as=3.74p ad=3.74p ps=23.36u pd=23.36u $ reference diode of the pair
xcap_n middle_n vss cap_cmim w=1.25u l=1.25u $ 2.5 fF holds the gate loop 8 dB under unity and its start-up under 20 us at slow, a MIM because a MOS gate would leak into the input
xsettle_nn inn settle vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on at slow with vcm mid-rail
xsettle_pn inn settle_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes vdd while disabled
.ends bias
