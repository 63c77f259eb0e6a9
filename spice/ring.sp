.subckt ring supply phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 vdd vss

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

cnode0 node0 vss 3f $ estimated wire load
cnode1 node1 vss 3f $ estimated wire load
cnode2 node2 vss 3f $ estimated wire load
cnode3 node3 vss 3f $ estimated wire load
cnode4 node4 vss 3f $ estimated wire load
cnode5 node5 vss 3f $ estimated wire load
cnode6 node6 vss 3f $ estimated wire load
cnode7 node7 vss 3f $ estimated wire load
cnode8 node8 vss 3f $ estimated wire load
cnode9 node9 vss 3f $ estimated wire load
cnode10 node10 vss 3f $ estimated wire load

* LEVEL SHIFTERS
* Each input NMOS has its source on the other ring node, so a side pulls down only
* once its own node has risen above the other one. Each restore path is re-enabled
* by its own node through a slow inverter, so a switching side fights only a keeper.

* shifter 0
xtrue0 set0 node0 node1 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp0 reset0 node1 node0 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull0 set_restore0 reset0 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate0 set0 set_enable0 set_restore0 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull0 reset_restore0 set0 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate0 reset0 reset_enable0 reset_restore0 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep0 set0 reset0 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep0 reset0 set0 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp0 set_inverse0 set0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn0 set_inverse0 set0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp0 set_enable0 set_inverse0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln0 set_enable0 set_inverse0 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp0 reset_inverse0 reset0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn0 reset_inverse0 reset0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp0 reset_enable0 reset_inverse0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln0 reset_enable0 reset_inverse0 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp0 phase0 reset_inverse0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn0 phase0 set0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase0 phase0 vss 3f $ estimated wire load

* shifter 1
xtrue1 set1 node1 node2 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp1 reset1 node2 node1 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull1 set_restore1 reset1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate1 set1 set_enable1 set_restore1 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull1 reset_restore1 set1 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate1 reset1 reset_enable1 reset_restore1 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep1 set1 reset1 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep1 reset1 set1 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp1 set_inverse1 set1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn1 set_inverse1 set1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp1 set_enable1 set_inverse1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln1 set_enable1 set_inverse1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp1 reset_inverse1 reset1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn1 reset_inverse1 reset1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp1 reset_enable1 reset_inverse1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln1 reset_enable1 reset_inverse1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp1 phase1 reset_inverse1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn1 phase1 set1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase1 phase1 vss 3f $ estimated wire load

* shifter 2
xtrue2 set2 node2 node3 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp2 reset2 node3 node2 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull2 set_restore2 reset2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate2 set2 set_enable2 set_restore2 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull2 reset_restore2 set2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate2 reset2 reset_enable2 reset_restore2 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep2 set2 reset2 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep2 reset2 set2 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp2 set_inverse2 set2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn2 set_inverse2 set2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp2 set_enable2 set_inverse2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln2 set_enable2 set_inverse2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp2 reset_inverse2 reset2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn2 reset_inverse2 reset2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp2 reset_enable2 reset_inverse2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln2 reset_enable2 reset_inverse2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp2 phase2 reset_inverse2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn2 phase2 set2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase2 phase2 vss 3f $ estimated wire load

* shifter 3
xtrue3 set3 node3 node4 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp3 reset3 node4 node3 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull3 set_restore3 reset3 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate3 set3 set_enable3 set_restore3 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull3 reset_restore3 set3 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate3 reset3 reset_enable3 reset_restore3 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep3 set3 reset3 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep3 reset3 set3 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp3 set_inverse3 set3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn3 set_inverse3 set3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp3 set_enable3 set_inverse3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln3 set_enable3 set_inverse3 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp3 reset_inverse3 reset3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn3 reset_inverse3 reset3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp3 reset_enable3 reset_inverse3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln3 reset_enable3 reset_inverse3 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp3 phase3 reset_inverse3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn3 phase3 set3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase3 phase3 vss 3f $ estimated wire load

* shifter 4
xtrue4 set4 node4 node5 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp4 reset4 node5 node4 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull4 set_restore4 reset4 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate4 set4 set_enable4 set_restore4 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull4 reset_restore4 set4 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate4 reset4 reset_enable4 reset_restore4 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep4 set4 reset4 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep4 reset4 set4 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp4 set_inverse4 set4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn4 set_inverse4 set4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp4 set_enable4 set_inverse4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln4 set_enable4 set_inverse4 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp4 reset_inverse4 reset4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn4 reset_inverse4 reset4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp4 reset_enable4 reset_inverse4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln4 reset_enable4 reset_inverse4 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp4 phase4 reset_inverse4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn4 phase4 set4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase4 phase4 vss 3f $ estimated wire load

* shifter 5
xtrue5 set5 node5 node6 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp5 reset5 node6 node5 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull5 set_restore5 reset5 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate5 set5 set_enable5 set_restore5 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull5 reset_restore5 set5 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate5 reset5 reset_enable5 reset_restore5 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep5 set5 reset5 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep5 reset5 set5 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp5 set_inverse5 set5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn5 set_inverse5 set5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp5 set_enable5 set_inverse5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln5 set_enable5 set_inverse5 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp5 reset_inverse5 reset5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn5 reset_inverse5 reset5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp5 reset_enable5 reset_inverse5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln5 reset_enable5 reset_inverse5 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp5 phase5 reset_inverse5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn5 phase5 set5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase5 phase5 vss 3f $ estimated wire load

* shifter 6
xtrue6 set6 node6 node7 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp6 reset6 node7 node6 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull6 set_restore6 reset6 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate6 set6 set_enable6 set_restore6 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull6 reset_restore6 set6 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate6 reset6 reset_enable6 reset_restore6 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep6 set6 reset6 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep6 reset6 set6 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp6 set_inverse6 set6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn6 set_inverse6 set6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp6 set_enable6 set_inverse6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln6 set_enable6 set_inverse6 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp6 reset_inverse6 reset6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn6 reset_inverse6 reset6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp6 reset_enable6 reset_inverse6 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln6 reset_enable6 reset_inverse6 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp6 phase6 reset_inverse6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn6 phase6 set6 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase6 phase6 vss 3f $ estimated wire load

* shifter 7
xtrue7 set7 node7 node8 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp7 reset7 node8 node7 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull7 set_restore7 reset7 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate7 set7 set_enable7 set_restore7 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull7 reset_restore7 set7 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate7 reset7 reset_enable7 reset_restore7 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep7 set7 reset7 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep7 reset7 set7 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp7 set_inverse7 set7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn7 set_inverse7 set7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp7 set_enable7 set_inverse7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln7 set_enable7 set_inverse7 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp7 reset_inverse7 reset7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn7 reset_inverse7 reset7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp7 reset_enable7 reset_inverse7 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln7 reset_enable7 reset_inverse7 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp7 phase7 reset_inverse7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn7 phase7 set7 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase7 phase7 vss 3f $ estimated wire load

* shifter 8
xtrue8 set8 node8 node9 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp8 reset8 node9 node8 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull8 set_restore8 reset8 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate8 set8 set_enable8 set_restore8 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull8 reset_restore8 set8 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate8 reset8 reset_enable8 reset_restore8 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep8 set8 reset8 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep8 reset8 set8 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp8 set_inverse8 set8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn8 set_inverse8 set8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp8 set_enable8 set_inverse8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln8 set_enable8 set_inverse8 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp8 reset_inverse8 reset8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn8 reset_inverse8 reset8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp8 reset_enable8 reset_inverse8 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln8 reset_enable8 reset_inverse8 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp8 phase8 reset_inverse8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn8 phase8 set8 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase8 phase8 vss 3f $ estimated wire load

* shifter 9
xtrue9 set9 node9 node10 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp9 reset9 node10 node9 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull9 set_restore9 reset9 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate9 set9 set_enable9 set_restore9 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull9 reset_restore9 set9 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate9 reset9 reset_enable9 reset_restore9 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep9 set9 reset9 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep9 reset9 set9 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp9 set_inverse9 set9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn9 set_inverse9 set9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp9 set_enable9 set_inverse9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln9 set_enable9 set_inverse9 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp9 reset_inverse9 reset9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn9 reset_inverse9 reset9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp9 reset_enable9 reset_inverse9 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln9 reset_enable9 reset_inverse9 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp9 phase9 reset_inverse9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn9 phase9 set9 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase9 phase9 vss 3f $ estimated wire load

* shifter 10
xtrue10 set10 node10 node0 vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ true input, source on complement
xcomp10 reset10 node0 node10 vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice true input, centres duty
xsetpull10 set_restore10 reset10 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores set after reset falls
xsetgate10 set10 set_enable10 set_restore10 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xresetpull10 reset_restore10 set10 vdd vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restores reset after set falls
xresetgate10 reset10 reset_enable10 reset_restore10 vdd sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ restore enable switch
xsetkeep10 set10 reset10 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xresetkeep10 reset10 set10 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, long channel
xsetinvp10 set_inverse10 set10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xsetinvn10 set_inverse10 set10 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xsetdelp10 set_enable10 set_inverse10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xsetdeln10 set_enable10 set_inverse10 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetinvp10 reset_inverse10 reset10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small inverter
xresetinvn10 reset_inverse10 reset10 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ small inverter
xresetdelp10 reset_enable10 reset_inverse10 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xresetdeln10 reset_enable10 reset_inverse10 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long channel delays re-enable
xoutp10 phase10 reset_inverse10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives quantizer input
xoutn10 phase10 set10 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives quantizer input
cphase10 phase10 vss 3f $ estimated wire load

.ends
