Input DC error of the bias at rest, carrying the transconductor's gate current

.include parts.sp

* FIXED CODES
* Gain code 7 and frequency code 8 are a typical part's codes, so the replica and
* sink currents are those at rest. The codes that the trim picks at slow and fast
* move the figure by under 1 mV.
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

* FRONT END
xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd vss mirror
xbias irep bias_p bias_n vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss bias
xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss transconductor
* Zero-volt sources between the bias and the gates carry the gate current.
vgate_p bias_p inp 0
vgate_n bias_n inn 0

* RING STAND-INS
* Each ring output is held at the ring's rest supply, where the degenerated drain
* current barely depends on the voltage.
vring_p ring_p vss {ring_rest}
vring_n ring_n vss {ring_rest}

.control
op
let gate_p = -i(vgate_p)*1e12
let gate_n = -i(vgate_n)*1e12
let error_p = abs(v(inp)-v(vcm))*1000
let error_n = abs(v(inn)-v(vcm))*1000
let worst = error_p
if error_n > error_p
  let worst = error_n
end
echo "gate_current_p_pa = $&gate_p"
echo "gate_current_n_pa = $&gate_n"
echo "error_p_mv = $&error_p"
echo "error_n_mv = $&error_n"
echo "input_dc_error_mv = $&worst"
echo "vcm_v = $&v(vcm)"
.endc
.end
