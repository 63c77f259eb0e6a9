Gate-current cancellation at the settle release, and the inputs' settling after it

.include parts.sp

* FIXED CODES
.param gain_code=7 freq_code=8 $ a typical part's codes, as in the input-node bench
.param ring_rest=0.45 $ ring supply at rest at typical, the architecture's budget

* RELEASE
* The quantizer releases settle on the 32772nd clk edge after en, 10.92 ms at 3 MHz
* at the earliest. The run follows the inputs for 30 ms after it.
.param release=10.92m stop=40.92m band=2m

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

* ENABLE AND SETTLE
* The DC values give the operating point after the release, which is the final
* state. The transient starts every node at 0 V and follows the patterns.
ven_pattern en_pattern 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
vsettle_pattern settle_pattern 0 dc 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
xen en_pattern en vdd_logic 0 logic_driver
xsettle settle_pattern settle vdd_logic 0 logic_driver

* MICROPHONE
vmic_p mic_p 0 0
vmic_n mic_n 0 0
cmic_p mic_p inp 2p
cmic_n mic_n inn 2p

* FRONT END
xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd vss mirror
xbias irep inp inn vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss bias
xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss transconductor

* RING STAND-INS
vring_p ring_p vss {ring_rest}
vring_n ring_n vss {ring_rest}

.save v(en) v(settle) v(inp) v(inn) v(vcm) @n.xbias.xcancel_p.nsg13_lv_nmos[ids] @n.xbias.xcancel_n.nsg13_lv_nmos[ids]

.csparam release={release}
.csparam stop={stop}
.csparam band={band}

.control
* FINAL STATE
op
set final_plot = $curplot
let final_cancel_p = @n.xbias.xcancel_p.nsg13_lv_nmos[ids]
let final_cancel_n = @n.xbias.xcancel_n.nsg13_lv_nmos[ids]
let final_p = v(inp)
let final_n = v(inn)

* FROM 0 V
tran 100n $&stop 0 20u uic

* CANCELLATION AT THE RELEASE
let cancel_p = @n.xbias.xcancel_p.nsg13_lv_nmos[ids]
let cancel_n = @n.xbias.xcancel_n.nsg13_lv_nmos[ids]
meas tran at_release_p find cancel_p at=$&release
meas tran at_release_n find cancel_n at=$&release
let off_p = abs(at_release_p/{$final_plot}.final_cancel_p-1)*100
let off_n = abs(at_release_n/{$final_plot}.final_cancel_n-1)*100
let worst_off = off_p
if off_n > off_p
  let worst_off = off_n
end
let final_cancel_pa = {$final_plot}.final_cancel_p*1e12
echo "final_cancel_pa = $&final_cancel_pa"
echo "cancel_release_p_pct = $&off_p"
echo "cancel_release_n_pct = $&off_n"
echo "cancel_release_pct = $&worst_off"

* INPUTS AFTER THE RELEASE
* Each input's time is its last exit from the band around its final level. An input
* still outside the band at the end prints no time, so the row fails.
let after = time ge release
let error_p = abs(v(inp)-{$final_plot}.final_p)*after
let error_n = abs(v(inn)-{$final_plot}.final_n)*after
let peak_p = vecmax(error_p)*1000
let peak_n = vecmax(error_n)*1000
echo "input_peak_p_mv = $&peak_p"
echo "input_peak_n_mv = $&peak_n"
let settled = 0
let worst_ms = 0
foreach side p n
  unlet last_out
  let error = error_{$side}
  let error_end = error[length(error)-1]
  if error_end < band
    let last_out = release
    if vecmax(error) > band
      meas tran last_out when error=$&band fall=last
    end
    let settle_ms = (last_out-release)*1000
    echo "input_settle_{$side}_ms = $&settle_ms"
    let settled = settled+1
    if settle_ms > worst_ms
      let worst_ms = settle_ms
    end
  end
end
if settled eq 2
  echo "input_settle_ms = $&worst_ms"
end
.endc
.end
