.subckt ring supply phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 en vdd vss

* RING
xringp0 node1 node0 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn0 node1 node0 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage
xringp1 node2 node1 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn1 node2 node1 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage
xringp2 node3 node2 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn2 node3 node2 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage
xringp3 node4 node3 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn3 node4 node3 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage
xringp4 node5 node4 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn4 node5 node4 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage
xringp5 node6 node5 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn5 node6 node5 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage
xringp6 node7 node6 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn6 node7 node6 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage
xringp7 node8 node7 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn7 node8 node7 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage
xringp8 node9 node8 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn8 node9 node8 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage
xringp9 node10 node9 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn9 node10 node9 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage
xringp10 node0 node10 supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u $ short channel, wide for node capacitance
xringn10 node0 node10 vss vss sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u $ matches pull-up at ring voltage

* DISABLE
* With en low the ring supply is grounded and neither input conducts, so each
* shifter's set node is pulled low: the output then rests high with its pull-down
* off, instead of both output devices conducting.
xoffp off en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static signal
xoffn off en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum inverter, static signal

* LEVEL SHIFTERS
* Each input NMOS has its source on the other ring node, so a side pulls down only
* once its own node has risen above the other one. The output is pulled up by a
* risen reset and down by a risen set, so both edges wait for the latch to finish
* and the two output devices never fight. The output floats on its own capacitance
* while both latch nodes are low, for under a nanosecond at each edge.

* shifter 0
xtrue0 set0 node0 node1 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp0 reset0 node1 node0 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull0 set0 reset0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull0 reset0 set0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp0 reset_inverse0 reset0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn0 reset_inverse0 reset0 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp0 phase0 reset_inverse0 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn0 phase0 set0 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff0 set0 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

* shifter 1
xtrue1 set1 node1 node2 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp1 reset1 node2 node1 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull1 set1 reset1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull1 reset1 set1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp1 reset_inverse1 reset1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn1 reset_inverse1 reset1 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp1 phase1 reset_inverse1 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn1 phase1 set1 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff1 set1 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

* shifter 2
xtrue2 set2 node2 node3 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp2 reset2 node3 node2 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull2 set2 reset2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull2 reset2 set2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp2 reset_inverse2 reset2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn2 reset_inverse2 reset2 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp2 phase2 reset_inverse2 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn2 phase2 set2 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff2 set2 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

* shifter 3
xtrue3 set3 node3 node4 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp3 reset3 node4 node3 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull3 set3 reset3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull3 reset3 set3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp3 reset_inverse3 reset3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn3 reset_inverse3 reset3 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp3 phase3 reset_inverse3 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn3 phase3 set3 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff3 set3 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

* shifter 4
xtrue4 set4 node4 node5 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp4 reset4 node5 node4 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull4 set4 reset4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull4 reset4 set4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp4 reset_inverse4 reset4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn4 reset_inverse4 reset4 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp4 phase4 reset_inverse4 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn4 phase4 set4 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff4 set4 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

* shifter 5
xtrue5 set5 node5 node6 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp5 reset5 node6 node5 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull5 set5 reset5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull5 reset5 set5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp5 reset_inverse5 reset5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn5 reset_inverse5 reset5 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp5 phase5 reset_inverse5 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn5 phase5 set5 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff5 set5 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

* shifter 6
xtrue6 set6 node6 node7 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp6 reset6 node7 node6 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull6 set6 reset6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull6 reset6 set6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp6 reset_inverse6 reset6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn6 reset_inverse6 reset6 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp6 phase6 reset_inverse6 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn6 phase6 set6 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff6 set6 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

* shifter 7
xtrue7 set7 node7 node8 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp7 reset7 node8 node7 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull7 set7 reset7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull7 reset7 set7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp7 reset_inverse7 reset7 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn7 reset_inverse7 reset7 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp7 phase7 reset_inverse7 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn7 phase7 set7 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff7 set7 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

* shifter 8
xtrue8 set8 node8 node9 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp8 reset8 node9 node8 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull8 set8 reset8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull8 reset8 set8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp8 reset_inverse8 reset8 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn8 reset_inverse8 reset8 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp8 phase8 reset_inverse8 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn8 phase8 set8 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff8 set8 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

* shifter 9
xtrue9 set9 node9 node10 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp9 reset9 node10 node9 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull9 set9 reset9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull9 reset9 set9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp9 reset_inverse9 reset9 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn9 reset_inverse9 reset9 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp9 phase9 reset_inverse9 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn9 phase9 set9 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff9 set9 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

* shifter 10
xtrue10 set10 node10 node0 vss sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u $ true input, source on complement; 0.5u gives most current per width at 0.3 V
xcomp10 reset10 node0 node10 vss sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u $ 1.7 times true input, since the ring's slower rising edge triggers it
xsetpull10 set10 reset10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetpull10 reset10 set10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so the input still wins at 0.25 V of ring at the fast corner
xresetinvp10 reset_inverse10 reset10 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, trips early on a rising reset
xresetinvn10 reset_inverse10 reset10 vss vss sg13_lv_nmos w=0.3u l=0.35u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ longer than minimum for a lower threshold
xoutp10 phase10 reset_inverse10 vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.3 ns edge into the quantizer input
xoutn10 phase10 set10 vss vss sg13_lv_nmos w=0.4u l=0.35u as=0.136p ad=0.136p ps=1.48u pd=1.48u $ low threshold follows a rising set early, matches the pull-up
xoff10 set10 off vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, adds under 0.2 fF to the set node; holds it low while disabled

.ends
