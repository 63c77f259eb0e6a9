.subckt transconductor inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss

* TRIM AND ENABLE INVERTERS
xinv0_p trim_b0 gain_trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv0_n trim_b0 gain_trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xinv1_p trim_b1 gain_trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv1_n trim_b1 gain_trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xinv2_p trim_b2 gain_trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv2_n trim_b2 gain_trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xinv3_p trim_b3 gain_trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv3_n trim_b3 gain_trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xinv_en_p en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv_en_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter

* P HALF
xin_p ring_p inp source_p source_p sg13_lv_pmos w=60u l=0.2u ng=12 as=20.4p ad=20.4p ps=128.16u pd=128.16u $ least A-weighted noise, flicker against leakage
xbase_p vdd source_p vdd rppd w=2u l=17.98u $ typical trims to code 7
xswitch3_p top3_p trim_b3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ about 3 % of its branch
xbranch3_p top3_p source_p vdd rppd w=2u l=32.22u $ eight steps
xswitch2_p top2_p trim_b2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u $ about 3 % of its branch
xbranch2_p top2_p source_p vdd rppd w=1u l=32.32u $ four steps
xswitch1_p top1_p trim_b1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ about 3 % of its branch
xbranch1_p top1_p source_p vdd rppd w=1u l=64.87u $ two steps
xswitch0_p top0_p trim_b0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 3 % of its branch
xbranch0_p top0_p source_p vdd rppd w=0.5u l=65.26u $ one step
xstop_p ring_p en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds the ring while disabled

* N HALF
xin_n ring_n inn source_n source_n sg13_lv_pmos w=60u l=0.2u ng=12 as=20.4p ad=20.4p ps=128.16u pd=128.16u $ least A-weighted noise, flicker against leakage
xbase_n vdd source_n vdd rppd w=2u l=17.98u $ typical trims to code 7
xswitch3_n top3_n trim_b3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ about 3 % of its branch
xbranch3_n top3_n source_n vdd rppd w=2u l=32.22u $ eight steps
xswitch2_n top2_n trim_b2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u $ about 3 % of its branch
xbranch2_n top2_n source_n vdd rppd w=1u l=32.32u $ four steps
xswitch1_n top1_n trim_b1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ about 3 % of its branch
xbranch1_n top1_n source_n vdd rppd w=1u l=64.87u $ two steps
xswitch0_n top0_n trim_b0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 3 % of its branch
xbranch0_n top0_n source_n vdd rppd w=0.5u l=65.26u $ one step
xstop_n ring_n en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds the ring while disabled

* ESTIMATED WIRE LOADS
cw_source_p source_p vss 5f $ estimated wire load
cw_source_n source_n vss 5f $ estimated wire load
cw_top3_p top3_p vss 2f $ estimated wire load
cw_top2_p top2_p vss 2f $ estimated wire load
cw_top1_p top1_p vss 2f $ estimated wire load
cw_top0_p top0_p vss 2f $ estimated wire load
cw_top3_n top3_n vss 2f $ estimated wire load
cw_top2_n top2_n vss 2f $ estimated wire load
cw_top1_n top1_n vss 2f $ estimated wire load
cw_top0_n top0_n vss 2f $ estimated wire load
cw_trim_b0 trim_b0 vss 3f $ estimated wire load
cw_trim_b1 trim_b1 vss 3f $ estimated wire load
cw_trim_b2 trim_b2 vss 3f $ estimated wire load
cw_trim_b3 trim_b3 vss 3f $ estimated wire load
cw_en_b en_b vss 3f $ estimated wire load
.ends transconductor
