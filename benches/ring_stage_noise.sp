ring stage noise at its switching point

* One inverter of the ring, with the sizes of spice/ring.sp, held at its switching
* point by a noiseless inductor from output to input while its input is shorted to
* ground for AC. The inductor is used because the gate leakage of the load would
* pull a large feedback resistor off the switching point.
* The supply is the typical ring voltage at 30 MHz.
.param ring_supply=0.41

vsupply supply 0 dc {ring_supply} ac 1
vbias near 0 {ring_supply/2}

* STAGE UNDER TEST
xpmos out in supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u
xnmos out in 0 0 sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u
lfeedback out in 1e6
cshort in 0 1

* LOAD
* next inverter, true input of this node's shifter and complement input of the previous one
xnextp next out supply supply sg13_lv_pmos w=240u l=0.2u ng=24 as=44.2p ad=40.8p ps=268.84u pd=248.16u
xnextn next out 0 0 sg13_lv_nmos w=64u l=0.35u ng=8 as=13.6p ad=10.88p ps=83.4u pd=66.72u
xtrue set out near 0 sg13_lv_nmos w=4.2u l=0.5u ng=2 as=1.428p ad=0.714p ps=9.76u pd=4.88u
xcomp reset out near 0 sg13_lv_nmos w=7.2u l=0.5u ng=2 as=2.448p ad=1.224p ps=15.76u pd=7.88u
vset set 0 {vdd}
vreset reset 0 {vdd}
cwire out 0 3f

.control
set num_threads=1
op
let switching_point = v(out)
echo "switching_v = $&switching_point"
noise v(out) vsupply dec 1 1k 10meg
setplot noise1
let density = onoise_spectrum
let last = length(density) - 1
let value = density[0]
echo "noise_1k_v = $&value"
let value = density[last]
echo "noise_10m_v = $&value"
.endc
.end
