Front-end rejection of supply ripple against the differential signal, at 217 Hz and 1 kHz

.include parts.sp

* FIXED CODES
* Gain code 7 is the degeneration that the trim picks for 88 MHz/V at the source at
* typical, and frequency code 8 is the middle of the mirror's range, so the figures
* are those of a typical part.
.param gain_code=7 freq_code=8
.param ring_rest=0.45 $ ring supply at rest at typical, the architecture's budget

* SUPPLY
* The ripple is applied on the board, so it reaches the chip through the package
* and its decoupling.
vboard board_vdd 0 dc {vdd} ac 0
xpackage board_vdd 0 vdd vss package
vbench vdd_bench 0 {vdd}

* REFERENCE CURRENT
xreference iref vdd_bench 0 reference

* TRIM PINS AND CONTROLS
vgain0 gain_trim0 0 {vdd*(gain_code-2*floor(gain_code/2))}
vgain1 gain_trim1 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain_trim2 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
vgain3 gain_trim3 0 {vdd*(floor(gain_code/8)-2*floor(gain_code/16))}
vfreq0 freq_trim0 0 {vdd*(freq_code-2*floor(freq_code/2))}
vfreq1 freq_trim1 0 {vdd*(floor(freq_code/2)-2*floor(freq_code/4))}
vfreq2 freq_trim2 0 {vdd*(floor(freq_code/4)-2*floor(freq_code/8))}
vfreq3 freq_trim3 0 {vdd*(floor(freq_code/8)-2*floor(freq_code/16))}
ven en 0 {vdd}
vsettle settle 0 0 $ released, as in normal operation

* FRONT END
xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss transconductor
xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd vss mirror
xbias irep inp inn vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss bias

* RING STAND-INS
* Each output is held at the ring's rest voltage by a source whose current is the
* output, as in the noise bench. A ring's operating point is its unstable
* equilibrium, which .ac must not linearize about.
vring_p ring_p vss {ring_rest}
vring_n ring_n vss {ring_rest}

* MICROPHONE
* One source drives both inputs in opposite phase through an ideal balun. It is
* an AC ground while the supply carries the ripple.
vmic mic 0 dc 0 ac 1
emic_p mic_p 0 mic 0 0.5
emic_n mic_n 0 mic 0 -0.5
cmic_p mic_p inp 2p
cmic_n mic_n inn 2p

* ESTIMATED WIRE LOADS
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_vcm vcm vss 10f
cw_irep irep vss 10f

.control
op
let ring_p_ua = i(vring_p)*1e6
let ring_n_ua = i(vring_n)*1e6
echo "ring_current_ua = $&ring_p_ua"
echo "ring_current_n_ua = $&ring_n_ua"

* SIGNAL, ONE VOLT DIFFERENTIAL
* Steps of 29 Hz from 217 Hz land exactly on 1 kHz.
ac lin 28 217 1k
wrdata supply_rejection_signal.txt i(vring_p) i(vring_n)

* RIPPLE, ONE VOLT ON THE BOARD SUPPLY
alter @vmic[acmag]=0
alter @vboard[acmag]=1
ac lin 28 217 1k
wrdata supply_rejection_ripple.txt i(vring_p) i(vring_n)
.endc
.end
