Loop gain of the bias's tracking loop, the pseudo-resistors' gate loops and the mirror's input branch

.include parts.sp

* FIXED CODES
.param gain_code=8 $ middle of the gain range, the replica resistors of a typical part
.param freq_code=8 $ middle of the mirror's range, the replica current of a typical part

* SUPPLIES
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
* An ac analysis would hold a real ring at its DC equilibrium, and the whole channel's
* operating point does not converge at slow. Each ring is replaced by the resistor of
* its rest supply over its rest current (0.45 V at 120 uA). No loop here passes
* through a ring.
xring_p ring_p vss vss rppd w=2u l=29u
xring_n ring_n vss vss rppd w=2u l=29u

* ESTIMATED WIRE LOADS
cw_ring_p ring_p vss 20f
cw_ring_n ring_n vss 20f
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_vcm vcm vss 10f
cw_irep irep vss 10f

* TIAN PROBES
* The bench cuts each loop inside its cell before this deck runs: the gates on vcm
* move to vcm_loop, each follower's gate to middle_p_loop or middle_n_loop, and the
* input cascode's drain to gate_loop. Each probe closes its cut at DC. The positive
* side is the loop's return and takes the injected current.
vprobe_track vcm xbias.vcm_loop dc 0 ac 0
iprobe_track 0 vcm dc 0 ac 0
vprobe_pseudo_p xbias.middle_p xbias.middle_p_loop dc 0 ac 0
iprobe_pseudo_p 0 xbias.middle_p dc 0 ac 0
vprobe_pseudo_n xbias.middle_n xbias.middle_n_loop dc 0 ac 0
iprobe_pseudo_n 0 xbias.middle_n dc 0 ac 0
vprobe_mirror xmirror.gate_loop xmirror.gate dc 0 ac 0
iprobe_mirror 0 xmirror.gate_loop dc 0 ac 0

.control
op
echo "vcm_v = $&v(vcm)"
echo "ring_supply_v = $&v(ring_p)"

* LOOPS
set probes = ( track pseudo_p pseudo_n mirror )
set figures = ( track pseudo pseudo mirror )
set returns = ( vcm xbias.middle_p xbias.middle_n xmirror.gate_loop )
foreach index 1 2 3 4
  set probe = $probes[$index]
  set figure = $figures[$index]
  set return = $returns[$index]

  alter @vprobe_{$probe}[acmag] = 1
  ac dec 20 1 10g
  set voltage_run = $curplot
  let v_return = v($return)
  let i_probe = i(vprobe_{$probe})
  alter @vprobe_{$probe}[acmag] = 0

  alter @iprobe_{$probe}[acmag] = 1
  ac dec 20 1 10g
  alter @iprobe_{$probe}[acmag] = 0
  let cross = {$voltage_run}.i_probe*v($return)-{$voltage_run}.v_return*i(vprobe_{$probe})
  let loop = -1/(1-1/(2*cross+{$voltage_run}.v_return+i(vprobe_{$probe})))
  let gain_db = db(loop)
  let phase_deg = cph(loop)*180/pi
  wrdata loop_{$probe}.txt gain_db phase_deg

  * FIGURES
  * A loop whose gain stays under 0 dB has no phase margin. It prints how far its
  * peak stays under 0 dB instead, and a margin row then fails for want of a figure.
  unlet low_db low_phase unity_hz unity_phase
  meas ac low_db find gain_db at=10
  meas ac low_phase find phase_deg at=10
  echo "{$figure}_low_db = $&low_db"
  let peak_db = vecmax(gain_db)
  if peak_db < 0
    let margin = -peak_db
    let peak_mhz = vecmax((gain_db ge peak_db)*real(frequency))/1e6
    echo "{$figure}_margin_db = $&margin"
    echo "{$figure}_peak_mhz = $&peak_mhz"
  else
    meas ac unity_hz when gain_db=0 fall=last
    meas ac unity_phase find phase_deg when gain_db=0 fall=last
    let unity_mhz = unity_hz/1e6
    echo "{$figure}_unity_mhz = $&unity_mhz"
    * A loop with positive feedback above 0 dB at low frequency latches, so it
    * gets no margin.
    if abs(low_phase) < 90
      let margin = 180+unity_phase
      echo "{$figure}_pm_deg = $&margin"
    end
  end
end
.endc
.end
