.subckt channel inp inn iref en settle gain_trim0 gain_trim1 gain_trim2 gain_trim3 freq_trim0 freq_trim1 freq_trim2 freq_trim3
+ phase_p0 phase_p1 phase_p2 phase_p3 phase_p4 phase_p5 phase_p6 phase_p7 phase_p8 phase_p9 phase_p10
+ phase_n0 phase_n1 phase_n2 phase_n3 phase_n4 phase_n5 phase_n6 phase_n7 phase_n8 phase_n9 phase_n10
+ vdd vss

* SIGNAL PATH
xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss transconductor
xrp ring_p phase_p0 phase_p1 phase_p2 phase_p3 phase_p4 phase_p5 phase_p6 phase_p7 phase_p8 phase_p9 phase_p10 en vdd vss ring
xrn ring_n phase_n0 phase_n1 phase_n2 phase_n3 phase_n4 phase_n5 phase_n6 phase_n7 phase_n8 phase_n9 phase_n10 en vdd vss ring

* BIAS
xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd vss mirror
xbias irep inp inn vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss bias

* ESTIMATED WIRE LOADS
cw_ring_p ring_p vss 20f $ two ring rows away from the input pair
cw_ring_n ring_n vss 20f
cw_inp inp vss 5f $ short input route, kept apart from the rings
cw_inn inn vss 5f
cw_vcm vcm vss 10f
cw_irep irep vss 10f
.ends channel
