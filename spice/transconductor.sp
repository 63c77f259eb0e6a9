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
xbase_p vdd source_p vdd rppd w=0.5u l=18.3u m=4 $ typical trims to code 7, four unit strips
xswitch3_p top3_p trim_b3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ about 3 % of its branch
xbranch3_p top3_p source_p vdd rppd w=0.5u l=32.8u m=4 $ eight steps, four unit strips
xswitch2_p top2_p trim_b2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u $ about 3 % of its branch
xbranch2_p top2_p source_p vdd rppd w=0.5u l=32.7u m=2 $ four steps, two unit strips
xswitch1_p top1_p trim_b1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ about 3 % of its branch
xbranch1_p1 mid1_p source_p vdd rppd w=0.5u l=32.68u m=2 $ two steps, segment from the source, two in series
xbranch1_p2 top1_p mid1_p vdd rppd w=0.5u l=32.68u m=2 $ two steps, segment to the switch
xswitch0_p top0_p trim_b0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 3 % of its branch
xbranch0_p1 mid0_p source_p vdd rppd w=0.5u l=32.495u $ one step, segment from the source, two in series
xbranch0_p2 top0_p mid0_p vdd rppd w=0.5u l=32.495u $ one step, segment to the switch
xstop_p ring_p en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds the ring while disabled

* N HALF
xin_n ring_n inn source_n source_n sg13_lv_pmos w=60u l=0.2u ng=12 as=20.4p ad=20.4p ps=128.16u pd=128.16u $ least A-weighted noise, flicker against leakage
xbase_n vdd source_n vdd rppd w=0.5u l=18.3u m=4 $ typical trims to code 7, four unit strips
xswitch3_n top3_n trim_b3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ about 3 % of its branch
xbranch3_n top3_n source_n vdd rppd w=0.5u l=32.8u m=4 $ eight steps, four unit strips
xswitch2_n top2_n trim_b2 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u $ about 3 % of its branch
xbranch2_n top2_n source_n vdd rppd w=0.5u l=32.7u m=2 $ four steps, two unit strips
xswitch1_n top1_n trim_b1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ about 3 % of its branch
xbranch1_n1 mid1_n source_n vdd rppd w=0.5u l=32.68u m=2 $ two steps, segment from the source, two in series
xbranch1_n2 top1_n mid1_n vdd rppd w=0.5u l=32.68u m=2 $ two steps, segment to the switch
xswitch0_n top0_n trim_b0 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 3 % of its branch
xbranch0_n1 mid0_n source_n vdd rppd w=0.5u l=32.495u $ one step, segment from the source, two in series
xbranch0_n2 top0_n mid0_n vdd rppd w=0.5u l=32.495u $ one step, segment to the switch
xstop_n ring_n en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds the ring while disabled
.ends transconductor
