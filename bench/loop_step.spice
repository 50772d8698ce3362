* Arcrest loop step at the gate line

.include spice/arcrest.spice

* Supply ramp through the rail's 1 Ohm
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1

* EN tied to the supply, other inputs low, each through 1 kOhm
ren vdd en 1k
rinjoff injoff 0 1k
rsptat sptat 0 1k
rsvbe svbe 0 1k
rsvref svref 0 1k

* Reference built from its leaf cells. Every connection is the one of spice/arcrest.spice,
* except that the amplifier's INP reaches VB through the offset step, and its output
* reaches PG through a 0 V source, whose current is the share of the PG step taken back.
xcore va vb vptat vref vdet vtap_hi vtap_lo 0 arcrest_core
xsum vdd 0 pg va vb vref vdet ibias_amp en arcrest_sum
xamp vdd 0 vb_amp va pg_amp ibias_amp en hold arcrest_amp
xstart vdd 0 en injoff vdet vtap_hi vtap_lo vb pg hold ready arcrest_start
xmux vdd 0 vptat va vref sptat svbe svref test arcrest_mux
vreturn pg_amp pg dc 0

* Offset step of 0.5 mV at the amplifier input, on at 40 us and off at 52 us. It sits in
* series with a gate and loads nothing, so VB - VA follows T/(1 + T) of the loop exactly.
voffset vb_amp vb pwl(0 0 40u 0 40.01u 0.5m 52u 0.5m 52.01u 0)

* Current step of 20 nA into PG, on at 64 us and off at 76 us, 1 % of the amplifier's
* output current, so the loop stays linear
istep 0 pg pwl(0 0 64u 0 64.01u 20n 76u 20n 76.01u 0)

* Loads
cvref vref 0 2p
ctest test 0 20p
rtest test 0 100meg
cready ready 0 50f

.save v(vref) v(ready) v(vdd) v(va) v(vb) i(vreturn)
.tran 10n 88u 0 20n

.control
run

* Write the waveforms for bench/measure.py, which finds the overshoot and rings of each edge
let vb_va = v(vb) - v(va)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop_step.dat v(vref) v(ready) v(vdd) vb_va i(vreturn)
.endc
.end
