Front-end noise of the transconductor and bias, referred to the microphone source

.include parts.sp

* FIXED CODES
* Gain code 7 is the degeneration that the trim picks for 88 MHz/V at the source at
* typical, and frequency code 8 is the middle of the mirror's range, so the figures
* are those of a typical part.
.param gain_code=7 freq_code=8
.param ring_rest=0.45 $ ring supply at rest at typical, the architecture's budget

* SUPPLY
vboard board_vdd 0 {vdd}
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
xbias irep bias_p bias_n vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss bias
* Zero-volt sources between the bias and the gates carry the gate current.
vgate_p bias_p inp 0
vgate_n bias_n inn 0

* RING STAND-INS
* .noise linearizes about the operating point, and a ring's operating point is
* its unstable equilibrium rather than its oscillation. Each output is therefore
* held at the ring's rest voltage by a source whose current is the output. The
* degenerated drain's current barely depends on the voltage it is held at.
vring_p ring_p vss {ring_rest}
vring_n ring_n vss {ring_rest}
hout_p out_p 0 vring_p 1
hout_n out_n 0 vring_n 1

* MICROPHONE
* One source drives both inputs in opposite phase through an ideal balun.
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
let gate_p = -i(vgate_p)*1e12
let gate_n = -i(vgate_n)*1e12
let error_p = (v(inp)-v(vcm))*1000
let error_n = (v(inn)-v(vcm))*1000
let ring_p_ua = i(vring_p)*1e6
let ring_n_ua = i(vring_n)*1e6
echo "gate_current_pa = $&gate_p"
echo "gate_current_n_pa = $&gate_n"
echo "input_dc_error_mv = $&error_p"
echo "input_dc_error_n_mv = $&error_n"
echo "ring_current_ua = $&ring_p_ua"
echo "vcm_v = $&v(vcm)"

noise v(out_n,out_p) vmic dec 50 10 100k 1
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum

* CONTRIBUTIONS
* Each device's output noise is referred to the source and A-weighted over
* 20 Hz to 20 kHz. These lines are for reading. The total is left to the
* A-weighting step that reads noise_spectrum.txt.
let gain = onoise_spectrum/inoise_spectrum
let f2 = frequency*frequency
let ra = 12194^2*f2*f2/((f2+20.6^2)*sqrt((f2+107.7^2)*(f2+737.9^2))*(f2+12194^2))
let weight = ra*ra*1.5849*(frequency ge 19.9)*(frequency le 20001)
let power = integ(inoise_spectrum^2*weight)
let total = sqrt(power[length(power)-1])*1e6
echo "contribution of everything: $&total uVrms"

foreach half p n
  foreach kind igs igd idid
    set name = onoise_n.xgm.xin_{$half}.nsg13_lv_pmos_{$kind}
    let power = integ(($name/gain)^2*weight)
    let part = sqrt(power[length(power)-1])*1e6
    echo "contribution of input pair $half, $kind: $&part uVrms"
  end
  set name = onoise_n.xgm.xin_{$half}.nsg13_lv_pmos
  let power = integ(($name/gain)^2*weight)
  let part = sqrt(power[length(power)-1])*1e6
  echo "contribution of input pair $half, whole device: $&part uVrms"
end
echo "(igs and igd are the input gate tunnelling current, idid the channel; the rest of a device is mostly flicker)"

foreach device xbias.xouter_p xbias.xinner_p xbias.xouter_n xbias.xinner_n xbias.xfollow_p xbias.xdrop_p xbias.xref_p xbias.xsource_p xbias.xfollow_n xbias.xdrop_n xbias.xref_n xbias.xsource_n xbias.xsettle_pp xbias.xsettle_pn
  set name = onoise_n.{$device}.nsg13_lv_pmos
  let power = integ(($name/gain)^2*weight)
  let part = sqrt(power[length(power)-1])*1e6
  echo "contribution of $device: $&part uVrms"
end
foreach device xbias.xsink_p xbias.xsink_n xbias.xsettle_np xbias.xsettle_nn
  set name = onoise_n.{$device}.nsg13_lv_nmos
  let power = integ(($name/gain)^2*weight)
  let part = sqrt(power[length(power)-1])*1e6
  echo "contribution of $device: $&part uVrms"
end
foreach device xgm.xbase_p xgm.xbranch0_p1 xgm.xbranch0_p2 xgm.xbranch1_p1 xgm.xbranch1_p2 xgm.xbranch2_p xgm.xbranch3_p xgm.xbase_n xgm.xbranch0_n1 xgm.xbranch0_n2 xgm.xbranch1_n1 xgm.xbranch1_n2 xgm.xbranch2_n xgm.xbranch3_n
  set name = onoise_n.{$device}.nr1
  let power = integ(($name/gain)^2*weight)
  let part = sqrt(power[length(power)-1])*1e6
  echo "contribution of $device: $&part uVrms"
end
.endc
.end
