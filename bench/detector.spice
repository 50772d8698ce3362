* Arcrest level detector threshold and hysteresis

* Supply, EN high and INJ_OFF low through 1 kOhm
vsup vdd 0 {vdd}
ren vdd en 1k
rinjoff injoff 0 1k

* VA and VB at the highest VBE of the corner (0.69 V at -20 C, 0.62 V at 27 C, 0.49 V at 110 C)
bva va 0 v = 0.62 - 1.53m*(temper - 27)
bvb vb 0 v = 0.62 - 1.53m*(temper - 27)

* PG at its working value, which tracks VDD less one leg's gate drive
bpg pg 0 v = {vdd} - 0.49 + 0.6m*(temper - 27)

* VDET from 0.2 V to 0.75 V and back, 0.275 mV/us each way
vdet vdet 0 pwl(0 0.2 2000u 0.75 4000u 0.2)

xcore va vb vptat vref vdet vtap_hi vtap_lo 0 arcrest_core
xstart vdd 0 en injoff vdet vtap_hi vtap_lo vb pg hold ready arcrest_start
cready ready 0 50f

* Threshold of the READY edges
vhalf half 0 {vdd/2}

.save v(vdet) v(ready) v(half) v(va) v(vtap_hi) v(vtap_lo) v(pg)
.tran 1u 4000u 0 1u

.control
run

* Fail a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 3999e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* Find the READY edges
let vdet_up = 0
let vdet_down = 0
meas tran vdet_up find v(vdet) when v(ready)=v(half) rise=1
meas tran vdet_down find v(vdet) when v(ready)=v(half) fall=1
meas tran va_v find v(va) at=1u
meas tran tap_hi_v find v(vtap_hi) at=1u
meas tran tap_lo_v find v(vtap_lo) at=1u
echo "levels at 1 us: VA $&va_v V, VTAP_HI $&tap_hi_v V, VTAP_LO $&tap_lo_v V"
if vdet_up gt 0
  echo "rise_v = $&vdet_up"
end
if vdet_up gt 0 and vdet_down gt 0
  let hyst_mv = (vdet_up - vdet_down)*1000
  echo "hyst_mv = $&hyst_mv"
end
.endc
.end
