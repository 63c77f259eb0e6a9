.subckt ring_stage in out supply vss
xp out in supply supply sg13_lv_pmos w=280u l=0.18u ng=28 as=51p ad=47.6p ps=310.2u pd=289.5u $ 0.8 pF a node at 0.45 V and 120 uA
xn out in vss vss sg13_lv_nmos w=44u l=0.35u ng=4 as=11.22p ad=7.48p ps=68.04u pd=45.36u $ matches the pull-up at the ring supply
cw out vss 3f $ estimated wire load
.ends ring_stage

* A latch node that has stayed high for a few hundred ps loses its strong pull-up
* through a slow delay chain and is held by a weak keeper, so the input pair flips
* it without a fight and both output edges follow the ring crossing.
.subckt ring_shifter true complement out vdd vss
xin_t pull_b true complement vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ strong against the 0.15 um keepers
xin_c pull_t complement true vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ mirror of xin_t
xup_b mid_b pull_t vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cross-coupled pull-up
xgate_b pull_b enable_b mid_b vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cuts the pull-up while switching
xup_t mid_t pull_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cross-coupled pull-up
xgate_t pull_t enable_t mid_t vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cuts the pull-up while switching
xkeep_b pull_b pull_t vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, holds the state
xkeep_t pull_t pull_b vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak keeper, holds the state
xout_p out pull_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the capture flop
xout_n out pull_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the capture flop
xdelay_b1p delay_b1 out vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow, sets the enable delay
xdelay_b1n delay_b1 out vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, long, slow on purpose
xdelay_b2p delay_b2 delay_b1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, long, slow on purpose
xdelay_b2n delay_b2 delay_b1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, long, slow on purpose
xdelay_b3p enable_b delay_b2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, long, slow on purpose
xdelay_b3n enable_b delay_b2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, long, slow on purpose
xcopy_p copy pull_t vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ loads pull_t as out loads pull_b
xcopy_n copy pull_t vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ loads pull_t as out loads pull_b
xdelay_t1p delay_t1 copy vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ slow, sets the enable delay
xdelay_t1n delay_t1 copy vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, long, slow on purpose
xdelay_t2p delay_t2 delay_t1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, long, slow on purpose
xdelay_t2n delay_t2 delay_t1 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, long, slow on purpose
xdelay_t3p enable_t delay_t2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, long, slow on purpose
xdelay_t3n enable_t delay_t2 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width, long, slow on purpose
cw_pull_b pull_b vss 1f $ estimated wire load
cw_pull_t pull_t vss 1f $ estimated wire load
cw_out out vss 2f $ estimated wire load
.ends ring_shifter

.subckt ring supply phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 vdd vss

* STAGES
xstage0 node0 node1 supply vss ring_stage
xstage1 node1 node2 supply vss ring_stage
xstage2 node2 node3 supply vss ring_stage
xstage3 node3 node4 supply vss ring_stage
xstage4 node4 node5 supply vss ring_stage
xstage5 node5 node6 supply vss ring_stage
xstage6 node6 node7 supply vss ring_stage
xstage7 node7 node8 supply vss ring_stage
xstage8 node8 node9 supply vss ring_stage
xstage9 node9 node10 supply vss ring_stage
xstage10 node10 node0 supply vss ring_stage

* LEVEL SHIFTERS, PHASE I AGAINST PHASE I+1
xshift0 node0 node1 phase0 vdd vss ring_shifter
xshift1 node1 node2 phase1 vdd vss ring_shifter
xshift2 node2 node3 phase2 vdd vss ring_shifter
xshift3 node3 node4 phase3 vdd vss ring_shifter
xshift4 node4 node5 phase4 vdd vss ring_shifter
xshift5 node5 node6 phase5 vdd vss ring_shifter
xshift6 node6 node7 phase6 vdd vss ring_shifter
xshift7 node7 node8 phase7 vdd vss ring_shifter
xshift8 node8 node9 phase8 vdd vss ring_shifter
xshift9 node9 node10 phase9 vdd vss ring_shifter
xshift10 node10 node0 phase10 vdd vss ring_shifter
.ends ring
