.subckt mirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd vss

* ENABLE
xinv_p en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic inverter
xinv_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic inverter
xcascode_clamp iref en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sinks the reference while disabled
xgate_clamp gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the mirror off

* INPUT, 16 UNITS
* The reference current across the resistor sets the cascode gates 0.25 V
* above the mirror gate, so every mirror drain sits near 0.2 V whatever vcm.
* It is drawn as six series segments. Every segment carries its own two heads, so
* each is a little shorter than a sixth of 97 um and the total stays 49.4 kOhm.
xshift0 iref shift1 vss rppd w=0.5u l=15.935u $ 49.4 kOhm in all, 0.25 V at 5 uA
xshift1 shift1 shift2 vss rppd w=0.5u l=15.935u $ series segment
xshift2 shift2 shift3 vss rppd w=0.5u l=15.935u $ series segment
xshift3 shift3 shift4 vss rppd w=0.5u l=15.935u $ series segment
xshift4 shift4 shift5 vss rppd w=0.5u l=15.935u $ series segment
xshift5 shift5 gate vss rppd w=0.5u l=15.935u $ series segment
xinput_cascode gate iref drain vss sg13_lv_nmos w=4u l=0.5u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u $ same density as the output cascode
xdiode drain gate vss vss sg13_lv_nmos w=8u l=4u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u $ 16 units of 0.5/4 um

* OUTPUT, TWICE 26 UNITS PLUS BINARY TRIM
* Every output unit is doubled, so the bias gets twice the current and vcm comes
* down from vdd within the first microsecond after en.
xbase base gate vss vss sg13_lv_nmos w=26u l=4u ng=52 as=8.84p ad=8.84p ps=87.36u pd=87.36u $ 52 units, typical trims near code 7, 3.8 % current step at code 0
xbit0 drain0 gate vss vss sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ two units
xbit1 drain1 gate vss vss sg13_lv_nmos w=2u l=4u ng=4 as=0.68p ad=0.68p ps=6.72u pd=6.72u $ four units
xbit2 drain2 gate vss vss sg13_lv_nmos w=4u l=4u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u $ eight units
xbit3 drain3 gate vss vss sg13_lv_nmos w=8u l=4u ng=16 as=2.72p ad=2.72p ps=26.88u pd=26.88u $ sixteen units

* Every branch sees one series switch, so their drain voltages match.
xswitch_base sum en base vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ few mV drop at 16 uA
xswitch0 sum freq_trim0 drain0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ scaled with its branch
xswitch1 sum freq_trim1 drain1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ scaled with its branch
xswitch2 sum freq_trim2 drain2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ scaled with its branch
xswitch3 sum freq_trim3 drain3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ scaled with its branch
xoutput_cascode irep iref sum vss sg13_lv_nmos w=16.8u l=0.5u ng=16 as=5.712p ad=5.712p ps=44.48u pd=44.48u $ 67.2 units over 16 of the input cascode, mid-range code 7.6
.ends mirror
