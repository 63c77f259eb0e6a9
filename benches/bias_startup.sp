Start-up of the mirror and the bias from every node at 0 V

.include parts.sp

* SOLVER
* KLU solves the extracted blocks' coupling capacitances in about half the time of
* ngspice's default solver. It breaks .noise, which this deck does not run.
.option klu

* FIXED CODES
.param gain_code=0 $ most degeneration, the largest replica resistors and the slowest vcm
.param freq_code=0 $ least reference current into the mirror and bias, the slowest start

* SEQUENCE
* By default the supply rises in 1 us and en follows 0.5 us later. With en_start near
* zero and en_edge equal to ramp, en rises with the supply instead.
.param ramp=1u
.param en_start=1.5u
.param en_edge=1n
.param stop={en_start+en_edge+25u} $ the pseudo-resistors' middle nodes recover in about 19 us at slow
.param band=2m $ 2 mV of vcm moves the rest frequency by 0.2 MHz, a third of the startup bench's 2 % band

* SUPPLIES
* The DC values serve the operating point that gives the final values. The transient
* skips it and starts every node at 0 V.
vboard board_vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xpackage board_vdd 0 vdd vss package
vbench vdd_bench 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vlogic vdd_logic 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* REFERENCE CURRENT
xreference iref vdd_bench 0 reference

* TRIM PINS
vgain0 gain_trim0 0 {vdd*(gain_code-2*floor(gain_code/2))}
vgain1 gain_trim1 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain_trim2 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
vgain3 gain_trim3 0 {vdd*(floor(gain_code/8)-2*floor(gain_code/16))}
vfreq0 freq_trim0 0 {vdd*(freq_code-2*floor(freq_code/2))}
vfreq1 freq_trim1 0 {vdd*(floor(freq_code/2)-2*floor(freq_code/4))}
vfreq2 freq_trim2 0 {vdd*(floor(freq_code/4)-2*floor(freq_code/8))}
vfreq3 freq_trim3 0 {vdd*(floor(freq_code/8)-2*floor(freq_code/16))}

* ENABLE AND SETTLE
* settle stays high, because the bias must settle before the quantizer releases it.
ven en_pattern 0 dc {vdd} pwl(0 0 {en_start} 0 {en_start+en_edge} {vdd})
xen en_pattern en vdd_logic 0 logic_driver
xsettle vdd_logic settle vdd_logic 0 logic_driver

* MICROPHONE
vmic_p mic_p 0 0
vmic_n mic_n 0 0
cmic_p mic_p inp 2p
cmic_n mic_n inn 2p

* FRONT END
xgm inp inn ring_p ring_n gain_trim0 gain_trim1 gain_trim2 gain_trim3 en vdd vss transconductor
xmirror iref freq_trim0 freq_trim1 freq_trim2 freq_trim3 en irep vdd vss mirror
xbias irep inp inn vcm gain_trim0 gain_trim1 gain_trim2 gain_trim3 settle en vdd vss bias

* RING STAND-INS
* Each ring is replaced by the resistor of its rest supply over its rest current
* (0.45 V at 120 uA). The rings' own start is the startup bench's.
xring_p ring_p vss vss rppd w=2u l=29u
xring_n ring_n vss vss rppd w=2u l=29u

* ESTIMATED WIRE LOADS
cw_ring_p ring_p vss 20f
cw_ring_n ring_n vss 20f
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_vcm vcm vss 10f
cw_irep irep vss 10f

.save v(board_vdd) v(en) v(vcm) v(inp) v(inn) v(xbias.nbias) v(xbias.pbias) v(xmirror.gate) v(xbias.gate_p) v(xbias.gate_n)

.csparam stop={stop}
.csparam band={band}
.csparam half={vdd/2}

.control
* FINAL VALUES
op
set opplot = $curplot
echo "vcm_final_v = $&v(vcm)"

* START FROM 0 V
* Without the rings a step of 5 ns resolves every edge of the bias, and the 0.5 ns
* limit of the ring decks would make this 25 us run ten times longer.
tran 1n $&stop 0 5n uic
meas tran en_time when v(en)=$&half rise=1

* SETTLING
* Each node's time is its last exit from the band around its operating point. A
* node still outside the band at the end prints no time, and its group then prints
* no worst, so the row fails instead of passing on an earlier crossing. The first
* six nodes are the mirror, the tracking loop and the inputs that it precharges.
* The pseudo-resistors' gates follow their middle nodes, which recover slowly.
set names = ( vcm inp inn nbias pbias mirror_gate gate_p gate_n )
set nodes = ( vcm inp inn xbias.nbias xbias.pbias xmirror.gate xbias.gate_p xbias.gate_n )
let bias_worst = 0
let bias_settled = 0
let pseudo_worst = 0
let pseudo_settled = 0
foreach index 1 2 3 4 5 6 7 8
  set name = $names[$index]
  set node = $nodes[$index]
  unlet last_out
  let error = abs(v($node)-{$opplot}.v($node))
  let error_end = error[length(error)-1]
  meas tran last_out when error=$&band fall=last
  if error_end < band
    let time_us = (last_out-en_time)*1e6
    echo "{$name}_settle_us = $&time_us"
    if $index < 7
      let bias_settled = bias_settled+1
      if time_us > bias_worst
        let bias_worst = time_us
      end
    else
      let pseudo_settled = pseudo_settled+1
      if time_us > pseudo_worst
        let pseudo_worst = time_us
      end
    end
  end
end
if bias_settled eq 6
  echo "bias_settle_us = $&bias_worst"
end
if pseudo_settled eq 2
  echo "pseudo_settle_us = $&pseudo_worst"
end
.endc
.end
