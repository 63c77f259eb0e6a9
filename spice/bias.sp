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
* The lengths allow for the contact resistance at each end, which does not
* scale with length, so the ratio holds for the narrow replica resistors too.
xbase vdd source vdd rppd w=0.5u l=25.06u $ base resistor times 5.455
xswitch3 top3 trim_b3 vdd vdd sg13_lv_pmos w=3.67u l=0.13u ng=1 as=1.248p ad=1.248p ps=8.02u pd=8.02u $ branch switch width over 5.455
xbranch3 top3 source vdd rppd w=0.5u l=44.83u $ branch resistor times 5.455
xswitch2 top2 trim_b2 vdd vdd sg13_lv_pmos w=1.83u l=0.13u ng=1 as=0.622p ad=0.622p ps=4.34u pd=4.34u $ branch switch width over 5.455
xbranch2 top2 source vdd rppd w=0.5u l=89.67u $ branch resistor times 5.455
xswitch1 top1 trim_b1 vdd vdd sg13_lv_pmos w=0.92u l=0.13u ng=1 as=0.313p ad=0.313p ps=2.52u pd=2.52u $ branch switch width over 5.455
xbranch1 top1 source vdd rppd w=0.5u l=179.51u $ branch resistor times 5.455
xswitch0 top0 trim_b0 vdd vdd sg13_lv_pmos w=0.46u l=0.13u ng=1 as=0.156p ad=0.156p ps=1.6u pd=1.6u $ branch switch width over 5.455
xbranch0 top0 source vdd rppd w=0.5u l=357.22u $ branch resistor times 5.455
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
xsettle_np inp settle vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on at slow with vcm mid-rail
xsettle_pp inp settle_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes vdd while disabled

* N PSEUDO-RESISTOR
xouter_n vcm gate_n middle_n middle_n sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ back-to-back pair, vcm side
xinner_n inn gate_n middle_n middle_n sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ back-to-back pair, input side
xfollow_n vss middle_n follow_n follow_n sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow, sets the current ratio
xdrop_n level_n level_n follow_n follow_n sg13_lv_pmos w=11u l=0.5u ng=2 as=3.74p ad=3.74p ps=23.36u pd=23.36u $ wide, sets the current ratio
xref_n gate_n gate_n level_n level_n sg13_lv_pmos w=11u l=0.5u ng=2 as=3.74p ad=3.74p ps=23.36u pd=23.36u $ reference diode of the pair
xsettle_nn inn settle vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ on at slow with vcm mid-rail
xsettle_pn inn settle_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes vdd while disabled

* ESTIMATED WIRE LOADS
cw_source source vss 5f $ estimated wire load
cw_copy copy vss 2f $ estimated wire load
cw_top3 top3 vss 2f $ estimated wire load
cw_top2 top2 vss 2f $ estimated wire load
cw_top1 top1 vss 2f $ estimated wire load
cw_top0 top0 vss 2f $ estimated wire load
cw_nbias nbias vss 5f $ estimated wire load
cw_pbias pbias vss 5f $ estimated wire load
cw_gate_p gate_p vss 2f $ estimated wire load
cw_gate_n gate_n vss 2f $ estimated wire load
cw_middle_p middle_p vss 2f $ estimated wire load
cw_middle_n middle_n vss 2f $ estimated wire load
cw_follow_p follow_p vss 2f $ estimated wire load
cw_follow_n follow_n vss 2f $ estimated wire load
cw_level_p level_p vss 2f $ estimated wire load
cw_level_n level_n vss 2f $ estimated wire load
cw_trim_b0 trim_b0 vss 3f $ estimated wire load
cw_trim_b1 trim_b1 vss 3f $ estimated wire load
cw_trim_b2 trim_b2 vss 3f $ estimated wire load
cw_trim_b3 trim_b3 vss 3f $ estimated wire load
cw_settle_b settle_b vss 3f $ estimated wire load
.ends bias
