* Arcrest test mux precharge pulse of each select

* Supply
vsup vdd 0 {vdd}

* VPTAT, VBE and VREF at their working values, each through the impedance that the
* reference gives it: VPTAT about 55.8 mV at 27 C and proportional to absolute temperature,
* VBE 0.62 V at 27 C falling 1.53 mV/K, and VREF through the 160 kOhm leg with its 12 pF
bptat ptat_source 0 v = 55.8m*(temper + 273.15)/300.15
rptat ptat_source vptat 15k
bvbe vbe_source 0 v = 0.62 - 1.53m*(temper - 27)
rvbe vbe_source vbe 20k
vvref vref_source 0 0.6
rvref vref_source vref 160k
cvref vref 0 12p

* Each select high for 25 us in turn, through 1 kOhm with 1 ns edges
vsptat sptat_source 0 pwl(0 0 5u 0 5.001u {vdd} 30u {vdd} 30.001u 0)
vsvbe svbe_source 0 pwl(0 0 40u 0 40.001u {vdd} 65u {vdd} 65.001u 0)
vsvref svref_source 0 pwl(0 0 75u 0 75.001u {vdd} 100u {vdd} 100.001u 0)
rsptat sptat_source s_ptat 1k
rsvbe svbe_source s_vbe 1k
rsvref svref_source s_vref 1k

xdut vdd 0 vptat vbe vref s_ptat s_vbe s_vref test arcrest_mux

* Tester pin and meter
ctest test 0 20p
rtest test 0 100meg

* Threshold of the precharge edges
vhalf half 0 {vdd/2}

.save v(xdut.precharge_ptat) v(xdut.precharge_vbe) v(xdut.precharge_vref) v(half)
+ v(test) v(vptat) v(vbe) v(vref)
.tran 10n 105u 0 20n

.control
run

* Fail a transient that stopped early
let tend = time[length(time) - 1]
if tend < 104.9e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* Measure each pulse, failing the run when an edge is missing or doubled
let half_level = v(half)[0]
let select = 0
while select < 3
  if select = 0
    let precharge = v(xdut.precharge_ptat)
    let test_error = abs(v(test) - v(vptat))
    let edge = 5e-6
  end
  if select = 1
    let precharge = v(xdut.precharge_vbe)
    let test_error = abs(v(test) - v(vbe))
    let edge = 40e-6
  end
  if select = 2
    let precharge = v(xdut.precharge_vref)
    let test_error = abs(v(test) - v(vref))
    let edge = 75e-6
  end
  let window_end = edge + 25e-6

  * Precharge must be low before the select rises
  let before = edge - 0.1e-6
  let low_before = -1
  meas tran low_before find precharge at=$&before
  if (low_before < 0) | (low_before > half_level)
    echo "error: select $&select: precharge is not low before the select edge"
    quit 1
  end

  * One rising and one falling edge inside the select window
  let rise_at = -1
  let fall_at = -1
  meas tran rise_at when precharge=v(half) rise=1 from=$&edge to=$&window_end
  meas tran fall_at when precharge=v(half) fall=1 from=$&edge to=$&window_end
  if (rise_at <= 0) | (fall_at <= rise_at)
    echo "error: select $&select: no complete precharge pulse"
    quit 1
  end
  let after = fall_at + 0.1e-6
  let high_after = -1
  meas tran high_after max precharge from=$&after to=$&window_end
  if (high_after < 0) | (high_after > half_level)
    echo "error: select $&select: precharge rises again after the pulse"
    quit 1
  end

  * When TEST last came within 30 mV of the selected node, and how close it is at the end
  let start = edge + 10e-9
  let error_max = -1
  meas tran error_max max test_error from=$&start to=$&fall_at
  let band_us = 0
  if error_max > 0.03
    let band_at = -1
    meas tran band_at when test_error=0.03 cross=last from=$&start to=$&fall_at
    let band_us = (band_at - edge) * 1e6
  end
  let error_end = -1
  meas tran error_end find test_error at=$&fall_at

  let pulse_us = (fall_at - rise_at) * 1e6
  let rise_delay_ns = (rise_at - edge) * 1e9
  let error_mv = error_end * 1e3
  echo "select $&select: pulse from $&rise_delay_ns ns after the edge, TEST within 30 mV from $&band_us us, $&error_mv mV off when the pulse ends"
  echo "pulse_us = $&pulse_us"
  let select = select + 1
end
.endc
.end
