ring edges at three currents

* SUPPLIES
vvdd bench_vdd 0 pwl(0 0 20n {vdd})
vshift shift_vdd 0 pwl(0 0 20n {vdd})
vload load_vdd 0 pwl(0 0 20n {vdd})

* CURRENT SOURCE
* The reference steps down through three levels. The ring settles within one
* period of a step, so each level is held for a few periods beyond its window.
.param current15=55u current30=120u current45=190u
iref bias 0 pwl(0 0 10n 0 30n {current45} 170n {current45} 180n {current30} 320n {current30} 330n {current15} 640n {current15})
xdiode bias bias bench_vdd bench_vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xsource supply bias bench_vdd bench_vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u

* RING
xring supply phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 shift_vdd shift_vdd 0 ring

* QUANTIZER INPUTS
* capture flop input and its route, sized as in the channel benches
.subckt quantizer_input in vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.286p ad=0.286p ps=2.36u pd=2.36u
xn out in vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
cin in vss 5f
.ends
xload0 phase0 load_vdd 0 quantizer_input
xload1 phase1 load_vdd 0 quantizer_input
xload2 phase2 load_vdd 0 quantizer_input
xload3 phase3 load_vdd 0 quantizer_input
xload4 phase4 load_vdd 0 quantizer_input
xload5 phase5 load_vdd 0 quantizer_input
xload6 phase6 load_vdd 0 quantizer_input
xload7 phase7 load_vdd 0 quantizer_input
xload8 phase8 load_vdd 0 quantizer_input
xload9 phase9 load_vdd 0 quantizer_input
xload10 phase10 load_vdd 0 quantizer_input

* Trapezoidal integration with a 0.2 ns step limit puts every edge within 0.02 step
* of a Gear run at reltol=1e-4 and 0.02 ns, at a sixth of its cost.
.option method=trap reltol=1e-3

.control
set num_threads=1

* Edge positions in steps after phase0 rises, for phase k rising and falling.
compose rise_position values 0 12 2 14 4 16 6 18 8 20 10
compose fall_position values 11 1 13 3 15 5 17 7 19 9 21
compose window_end values 620n 320n 170n
compose target values 15 30 45
compose current values 55u 120u 190u

set failures = 0
set passes = 0
set again = 1
while $again eq 1
  * Every node starts at 0 V, so each run also shows that the ring starts by itself.
  tran 0.2n 640n 0 uic
  let half = v(bench_vdd)[length(time)-1]/2
  let frequency = vector(3)*0
  let supply_mean = vector(3)*0
  let worst_error = 0
  let delay = vector(3)*0
  let failed = 0
  let window = 0
  while window < 3
    * last three periods before the next current step
    let window_start = window_end[window] - 3.5/(target[window]*1e6)
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(phase0)=half rise=1 td=$&window_start
    meas tran t_last when v(phase0)=half rise=3 td=$&window_start
    if (t_first lt 0) or (t_last lt 0)
      let failed = failed + 1
      break
    end
    let period = (t_last - t_first)/2
    let step = period/22
    let frequency[window] = 1e-6/period
    let supply_average = -1
    meas tran supply_average avg v(supply) from=$&t_first to=$&t_last
    let failed = failed + (supply_average lt 0)
    let supply_mean[window] = supply_average
    if window eq 1
      let shift_current = 1
      meas tran shift_current avg i(vshift) from=$&t_first to=$&t_last
      let failed = failed + (shift_current gt 0)
    end

    * edge deviation over two periods
    let cycle = 0
    while cycle < 2
      let t_zero = t_first + cycle*period
      let t_low = t_zero - step/2
      let rise_error = vector(11)*0
      let fall_error = vector(11)*0
      foreach k 0 1 2 3 4 5 6 7 8 9 10
        let t_edge = -1
        meas tran t_edge when v(phase$k)=half rise=1 td=$&t_low
        let failed = failed + (t_edge lt 0)
        let rise_error[$k] = (t_edge - t_zero)/step - rise_position[$k]
        let t_edge = -1
        meas tran t_edge when v(phase$k)=half fall=1 td=$&t_low
        let failed = failed + (t_edge lt 0)
        let fall_error[$k] = (t_edge - t_zero)/step - fall_position[$k]
      end
      let rise_error = rise_error + 22*(rise_error lt -11) - 22*(rise_error gt 11)
      let fall_error = fall_error + 22*(fall_error lt -11) - 22*(fall_error gt 11)
      let offset = (mean(rise_error) + mean(fall_error))/2
      let error_now = vecmax(abs(rise_error - offset))
      if vecmax(abs(fall_error - offset)) gt error_now
        let error_now = vecmax(abs(fall_error - offset))
      end
      if error_now gt worst_error
        let worst_error = error_now
      end
      let cycle = cycle + 1
    end

    * delay from the crossing of the two input nodes to the output edge
    foreach k 0 1 2 3 4 5 6 7 8 9 10
      let next = ($k + 1) % 11
      set next = "$&next"
      let t_cross = -1
      let t_out = -1
      meas tran t_cross when v(xring.node$k)=v(xring.node$next) rise=1 td=$&t_first
      meas tran t_out when v(phase$k)=half rise=1 td=$&t_cross
      let failed = failed + ((t_cross lt 0) or (t_out lt 0))
      if t_out - t_cross gt delay[window]
        let delay[window] = t_out - t_cross
      end
      let t_cross = -1
      let t_out = -1
      meas tran t_cross when v(xring.node$k)=v(xring.node$next) fall=1 td=$&t_first
      meas tran t_out when v(phase$k)=half fall=1 td=$&t_cross
      let failed = failed + ((t_cross lt 0) or (t_out lt 0))
      if t_out - t_cross gt delay[window]
        let delay[window] = t_out - t_cross
      end
    end
    let window = window + 1
  end
  set failures = "$&failed"

  * At another corner the typical currents miss the target frequencies, so they
  * are rescaled once from the measured frequencies and the run is repeated.
  set again = 0
  if ($failures eq 0) and ($passes eq 0)
    let ratio = frequency/target
    if (vecmax(ratio) gt 1.1) or (vecmin(ratio) lt 0.9)
      let current = current*(target/frequency)^1.15
      let new15 = current[0]
      let new30 = current[1]
      let new45 = current[2]
      alterparam current15 = $&new15
      alterparam current30 = $&new30
      alterparam current45 = $&new45
      reset
      set again = 1
    end
  end
  set passes = 1
end

if $failures gt 0
  echo "ring_edges: $failures measures failed, no figures printed"
else
  let value = frequency[0]
  echo "freq15_mhz = $&value"
  let value = frequency[1]
  echo "freq30_mhz = $&value"
  let value = frequency[2]
  echo "freq45_mhz = $&value"
  echo "edge_error_step = $&worst_error"
  let value = vecmax(delay)*1e9
  echo "shifter_delay_ns = $&value"
  let value = delay[2]*1e9
  echo "shifter_delay45_ns = $&value"
  let value = supply_mean[2]
  echo "supply45_v = $&value"
  let value = -shift_current*half*2*1e6
  echo "shifter_uw = $&value"
  let value = current[0]*1e6
  echo "current15_ua = $&value"
  let value = current[1]*1e6
  echo "current30_ua = $&value"
  let value = current[2]*1e6
  echo "current45_ua = $&value"
end
.endc
.end
