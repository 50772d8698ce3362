* Arcrest loop gain at the gate line

.include spice/arcrest.spice

* Supply through the rail's 1 Ohm
vsup supply 0 dc {vdd} ac 0
rsup supply vdd 1

* EN high, other inputs low, each through 1 kOhm
ren vdd en 1k
rinjoff injoff 0 1k
rsptat sptat 0 1k
rsvbe svbe 0 1k
rsvref svref 0 1k

* Reference built from its leaf cells. Every connection is the one of spice/arcrest.spice,
* except that the amplifier output reaches PG through the probe.
xcore va vb vptat vref vdet vtap_hi vtap_lo 0 arcrest_core
xsum vdd 0 pg va vb vref vdet ibias_amp en arcrest_sum
xamp vdd 0 vb va pg_amp ibias_amp en hold arcrest_amp
xstart vdd 0 en injoff vdet vtap_hi vtap_lo vb pg hold ready arcrest_start
xmux vdd 0 vptat va vref sptat svbe svref test arcrest_mux

* Tian probe between the amplifier output and PG
vprobe pg_amp pg dc 0 ac 1
iprobe 0 pg dc 0 ac 0

* Loads
cvref vref 0 2p
ctest test 0 20p
rtest test 0 100meg
cready ready 0 50f

* The zero-current state is also a DC solution, and Newton's method stalls in the
* resistor strings from any nodeset. The operating point is therefore found by a pseudo-
* transient of 100 us from zero with every source on (a supply ramp fails at slow), so the
* start-up cell acts as in silicon, and the bench rejects any state but the working one.
* A 1 TOhm shunt on every node keeps that transient off a singular matrix in the resistor
* model, as some mismatch draws need in bench/offset.spice, and leaves the loop gain as it is.
* The sparse solver with a pivot threshold of 0.8 replaces KLU here, because KLU and the
* sparse solver at thresholds up to 0.5 have returned wrong AC solutions of this deck
* (doc/notes/ac-solver.md).
.option sparse pivrel=0.8 rshunt=1e12

.control
shell rm -f loop.dat
optran 0 0 0 100n 100u 0

* Check the operating point
let vref_op_v = -1
op
let vref_op_v = v(vref)
let pg_op_v = v(pg)
let ready_op_v = v(ready)
let hold_op_v = v(hold)
let vdd_op_v = v(vdd)
let vb_va_op_mv = (v(vb) - v(va))*1000
echo "vref_op_v = $&vref_op_v"
echo "pg_op_v = $&pg_op_v"
echo "ready_op_v = $&ready_op_v"
echo "vb_va_op_mv = $&vb_va_op_mv"
if vref_op_v lt 0.5 or vref_op_v gt 0.7
  echo "error: VREF is not in the working state"
  quit 1
end
if ready_op_v lt vdd_op_v/2 or hold_op_v gt vdd_op_v/2
  echo "error: READY is low or HOLD is high, so the start-up cell is still acting"
  quit 1
end

* Take the DC slope of VREF from two operating points 10 mV either side of the supply
let vsup_dc = @vsup[dc]
let vsup_high = vsup_dc + 0.01
let vsup_low = vsup_dc - 0.01
alter vsup dc = $&op1.vsup_high
op
let shift_uv = (v(vref) - op1.vref_op_v)*1e6
set vref_high_uv = $&shift_uv
alter vsup dc = $&op1.vsup_low
op
let shift_uv = (v(vref) - op1.vref_op_v)*1e6
set vref_low_uv = $&shift_uv
alter vsup dc = $&op1.vsup_dc

* Inject a voltage
ac dec 20 0.1 100meg
let tv = -v(pg_amp)/v(pg)
set plot_voltage = $curplot

* Inject a current
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 100meg
let ti = -i(vprobe)/(1 + i(vprobe))

* Combine into the loop gain
let tv = {$plot_voltage}.tv
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain)*180/pi
let loop_desense = mag(1 + loop_gain)
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"

* Write the loop gain for bench/measure.py, which finds the unity-gain frequency and the signed margin
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.dat loop_db loop_phase

* Loop gain at 100 kHz
let desense_100k = 0
meas ac desense_100k find loop_desense at=100k
if desense_100k le 0
  echo "error: no loop gain at 100 kHz"
  quit 1
end

* Drive the supply alone for the PG tracking residual
set plot_loop = $curplot
alter @iprobe[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 1 1meg

* Fail an AC solution that disagrees with the DC slope of VREF. Both solvers of ngspice
* have returned wrong AC solutions of this circuit (doc/notes/ac-solver.md).
let dc_rejection_db = -db(abs($vref_high_uv - $vref_low_uv)*1e-6/0.02)
let ac_rejection = -db(v(vref)/v(vdd))
let ac_rejection_db = ac_rejection[0]
echo "dc_rejection_db = $&dc_rejection_db"
echo "ac_rejection_1hz_db = $&ac_rejection_db"
if abs(ac_rejection_db - dc_rejection_db) gt 1
  echo "error: the closed-loop AC rejection at 1 Hz is $&ac_rejection_db dB, the DC slope gives $&dc_rejection_db dB"
  quit 1
end
let pg_residual = mag(1 - v(pg)/v(vdd))
let residual_at_100k = 0
meas ac residual_at_100k find pg_residual at=100k
if residual_at_100k le 0
  echo "error: no PG tracking residual at 100 kHz"
  quit 1
end
let pg_residual_100k = residual_at_100k
let pg_residual_ol_100k = residual_at_100k*{$plot_loop}.desense_100k
echo "pg_residual_100k = $&pg_residual_100k"
echo "pg_residual_ol_100k = $&pg_residual_ol_100k"
.endc
.end
