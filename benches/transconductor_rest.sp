Input level and gain trim of the transconductor alone at the ring's rest current

.include parts.sp

.param gain_code=0
.param ring_rest=0.45 $ ring supply at rest at typical, the architecture's budget

* SUPPLY
vboard board_vdd 0 {vdd}
xpackage board_vdd 0 vdd vss package

* TRIM PINS AND CONTROLS
vgain0 gain_trim0 0 {vdd*(gain_code-2*floor(gain_code/2))}
vgain1 gain_trim1 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain_trim2 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
vgain3 gain_trim3 0 {vdd*(floor(gain_code/8)-2*floor(gain_code/16))}
ven en 0 {vdd}

* INPUTS
* One swept level feeds both gates, each through the 1 GOhm that the bias's
* pseudo-resistor presents at rest, so the gate current's drop is included.
vlevel level 0 0.5
rsource_p level inp 1g
rsource_n level inn 1g

* RING STAND-INS
* Each output is held at the ring's rest voltage, and the source's current is the
* ring current, as in the front-end noise bench.
vring_p ring_p vss {ring_rest}
vring_n ring_n vss {ring_rest}

xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss transconductor

.control
* CODES
* Code 7 is the middle of the trim, near the code that typical picks. A slow part
* picks a higher code, whose smaller degeneration drop raises its level, so code 7
* bounds the slow level from below. Codes 0 and 15 give the trim's span.
* Each sweep finds the input level that gives the rest current and the slope of each
* half's current there. A failed measure leaves its vector undefined in the new
* plot, so the next line stops the run instead of reusing an old value.
let rest = 120u
foreach code 0 7 15
  alterparam gain_code = $code
  reset
  dc vlevel 0 1.0 2m
  let i_p = i(vring_p)
  let i_n = i(vring_n)
  let g_p = -deriv(i_p)
  let g_n = -deriv(i_n)
  meas dc gm_p find g_p when i_p=$&rest
  meas dc gm_n find g_n when i_n=$&rest
  meas dc level_p when i_p=$&rest
  meas dc level_n when i_n=$&rest
  let gm = (gm_p+gm_n)/2
  let gm_ms = gm*1e3
  echo "gm_code{$code}_ms = $&gm_ms"
  if $code eq 0
    let gm_low = gm
  else
    let gm_low = {$previous}.gm_low
  end
  if $code eq 7
    let level = level_p
    if level_n < level_p
      let level = level_n
    end
    let mismatch = (gm_p/gm_n-1)*100
    echo "rest_level_v = $&level"
    echo "gm_half_mismatch_pct = $&mismatch"
  end
  set previous = $curplot
end

* SPAN
let span = gm/gm_low
echo "gm_span = $&span"
.endc
.end
