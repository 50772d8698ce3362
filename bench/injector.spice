* Arcrest injector release and hold check

.include spice/arcrest.spice

* Supply ramp through the rail's 1 Ohm
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1

* EN tied to the supply, INJ_OFF raised at 60 us, each through 1 kOhm
ren vdd en 1k
vinjoff injoffsrc 0 pwl(0 0 60u 0 60.001u {vdd})
rinjoff injoffsrc injoff 1k

* Selects low through 1 kOhm
rsptat sptat 0 1k
rsvbe svbe 0 1k
rsvref svref 0 1k

* Reference built from its leaf cells. Every connection is the one of spice/arcrest.spice,
* except that the start cell reaches PG and VB through 0 V sources, so the current into
* those pins is the injector pull-down and the skew stack, whether or not the cell is drawn.
xcore va vb vptat vref vdet vtap_hi vtap_lo 0 arcrest_core
xsum vdd 0 pg va vb vref vdet ibias_amp en arcrest_sum
xamp vdd 0 vb va pg ibias_amp en hold arcrest_amp
xstart vdd 0 en injoff vdet vtap_hi vtap_lo vb_start pg_start hold ready arcrest_start
xmux vdd 0 vptat va vref sptat svbe svref test arcrest_mux
vpgpin pg pg_start dc 0
vvbpin vb vb_start dc 0

* Loads
cvref vref 0 2p
ctest test 0 20p
rtest test 0 100meg
cready ready 0 50f

* Threshold of READY
vhalf half 0 {vdd/2}

.save v(vref) v(ready) v(half) i(vpgpin) i(vvbpin)
.tran 0.1u 100u 0 0.2u

.control
run

* Fail a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 99.9e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* Require READY high from 40 us to the end
let t_ready = 0
let ready_min = 0
let half_v = 10
meas tran t_ready when v(ready)=v(half) rise=1
meas tran ready_min min v(ready) from=40u to=100u
meas tran half_v find v(half) at=40u
if ready_min lt half_v
  echo "error: READY is not high from 40 us on"
  quit 1
end
echo "READY rose at $&t_ready s"

* Injector current once released, before INJ_OFF rises: the current into the start cell's
* PG pin (the pull-down) and VB pin (the skew stack)
let i_pg = 1
let i_skew = 1
meas tran i_pg avg i(vpgpin) from=40u to=59u
meas tran i_skew avg i(vvbpin) from=40u to=59u
if abs(i_pg) ge 0.5 or abs(i_skew) ge 0.5
  echo "error: the injector current was not measured"
  quit 1
end
let i_pg_ua = abs(i_pg)*1e6
let i_skew_ua = abs(i_skew)*1e6
let i_inj_ua = i_pg_ua + i_skew_ua
echo "i_pg_ua = $&i_pg_ua"
echo "i_skew_ua = $&i_skew_ua"
echo "i_inj_ua = $&i_inj_ua"

* VREF released against VREF with the injector forced off
let vref_on = 0
let vref_off = 0
meas tran vref_on avg v(vref) from=50u to=59u
meas tran vref_off avg v(vref) from=90u to=100u
if vref_on le 0 or vref_off le 0
  echo "error: VREF was not measured"
  quit 1
end
let vref_shift_pct = abs(vref_off - vref_on)/vref_on*100
echo "vref_released_v = $&vref_on"
echo "vref_shift_pct = $&vref_shift_pct"
.endc
.end
