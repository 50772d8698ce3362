* Arcrest start cell rising threshold against its tap

* Supply, EN high and INJ_OFF low through 1 kOhm
vsup vdd 0 {vdd}
ren vdd en 1k
rinjoff injoff 0 1k

* VA at the highest VBE of the corner (0.69 V at -20 C, 0.62 V at 27 C, 0.49 V at 110 C),
* the taps at 0.75 VA and 0.70 VA as the core divides it, and VB at VA
bva va 0 v = 0.62 - 1.53m*(temper - 27)
btaphi vtap_hi 0 v = 0.75*v(va)
btaplo vtap_lo 0 v = 0.70*v(va)
bvb vb 0 v = v(va)

* PG at its working value, which tracks VDD less one leg's gate drive
bpg pg 0 v = {vdd} - 0.49 + 0.6m*(temper - 27)

* VDET from 0.2 V to 0.75 V at 0.275 mV/us
vdet vdet 0 pwl(0 0.2 2000u 0.75)

xdut vdd 0 en injoff vdet vtap_hi vtap_lo vb pg hold ready arcrest_start
cready ready 0 50f

* Threshold of the READY edge
vhalf half 0 {vdd/2}

.save v(vdet) v(ready) v(half) v(va)
.tran 1u 2000u 0 1u

.control
run

* Fail a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 1999e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* Fail when READY is already high at the start or never rises
let ready_start = v(ready)[0]
if ready_start gt v(half)[0]
  echo "error: READY is high with VDET at 0.2 V"
  quit 1
end
let vdet_up = -1
meas tran vdet_up find v(vdet) when v(ready)=v(half) rise=1
if vdet_up le 0
  echo "error: READY never rose"
  quit 1
end

* Rising threshold as a fraction of VA
let va_v = v(va)[0]
let rise_ratio = vdet_up/va_v
echo "va_v = $&va_v"
echo "rise_v = $&vdet_up"
echo "rise_ratio = $&rise_ratio"
.endc
.end
