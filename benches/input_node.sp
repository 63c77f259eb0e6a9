Input node at rest: conductance, high-pass corner, residual current and DC error

.include parts.sp

* FIXED CODES
* Gain code 7 and frequency code 8 are a typical part's codes, so the replica and
* tracker currents are those at rest.
.param gain_code=7 freq_code=8
.param ring_rest=0.45 $ ring supply at rest at typical, the architecture's budget

* SUPPLIES
vboard board_vdd 0 {vdd}
xpackage board_vdd 0 vdd vss package
vbench vdd_bench 0 {vdd}
vlogic vdd_logic 0 {vdd}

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
ven_pattern en_pattern 0 {vdd}
vsettle_pattern settle_pattern 0 0 $ released, as in normal operation
xen en_pattern en vdd_logic 0 logic_driver
xsettle settle_pattern settle vdd_logic 0 logic_driver

* MICROPHONE
* One source drives both inputs in opposite phase through an ideal balun.
vmic mic 0 dc 0 ac 0
emic_p mic_p 0 mic 0 0.5
emic_n mic_n 0 mic 0 -0.5
cmic_p mic_p inp 2p
cmic_n mic_n inn 2p

* CURRENT PROBES
* Each injects a test current into one input for the conductance runs.
iprobe_p 0 inp dc 0 ac 0
iprobe_n 0 inn dc 0 ac 0

* FRONT END
xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd vss mirror
xbias irep inp inn vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss bias
xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss transconductor

* RING STAND-INS
* .ac linearizes about the operating point, and a ring's operating point is its
* unstable equilibrium rather than its oscillation. Each ring output is therefore
* held at the ring's rest supply, and the source's current is the ring current,
* as in the noise bench.
vring_p ring_p vss {ring_rest}
vring_n ring_n vss {ring_rest}

* ESTIMATED WIRE LOADS
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_vcm vcm vss 10f
cw_irep irep vss 10f

.control
* OPERATING POINT
* The residual is the channel current of each pseudo-resistor's input-side device,
* the part of the gate current that the pseudo-resistor carries.
op
let error_p = (v(inp)-v(vcm))*1000
let error_n = (v(inn)-v(vcm))*1000
let residual_p = @n.xbias.xinner_p.nsg13_lv_pmos[ids]*1e12
let residual_n = @n.xbias.xinner_n.nsg13_lv_pmos[ids]*1e12
let worst_error = abs(error_p)
if abs(error_n) > worst_error
  let worst_error = abs(error_n)
end
let worst_residual = abs(residual_p)
if abs(residual_n) > worst_residual
  let worst_residual = abs(residual_n)
end
echo "vcm_v = $&v(vcm)"
echo "error_p_mv = $&error_p"
echo "error_n_mv = $&error_n"
echo "input_dc_error_mv = $&worst_error"
echo "residual_p_pa = $&residual_p"
echo "residual_n_pa = $&residual_n"
echo "residual_pa = $&worst_residual"

* CONDUCTANCE
* At 1 mHz the 2 pF source admits 1.3e-5 nS, far under the node's conductance, so
* the real part of the admittance is the conductance at rest.
alter @iprobe_p[acmag] = 1
ac lin 1 1m 1m
let conductance_p = real(1/v(inp))*1e9
set first_run = $curplot
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 1
ac lin 1 1m 1m
let conductance_n = real(1/v(inn))*1e9
alter @iprobe_n[acmag] = 0
let conductance_p = {$first_run}.conductance_p
let high = conductance_p
let low = conductance_n
if conductance_n > conductance_p
  let high = conductance_n
  let low = conductance_p
end
echo "conductance_p_ns = $&conductance_p"
echo "conductance_n_ns = $&conductance_n"
echo "conductance_ns = $&high"
echo "conductance_low_ns = $&low"

* HIGH-PASS CORNER
* The differential ring current against the microphone source, 3 dB under its
* value at 1 kHz.
alter @vmic[acmag] = 1
ac dec 40 0.1 10k
let transfer = mag(i(vring_n)-i(vring_p))
meas ac midband find transfer at=1k
let relative = transfer/midband
meas ac corner_hz when relative=0.70711 cross=1
echo "corner_hz = $&corner_hz"
.endc
.end
