* Arcrest power-up from a supply ramp

.include spice/arcrest.spice

.param ramp_us=10
.param t_ramp={ramp_us*1u}
.param t_stop={ramp_us*1u + 40u}

* Supply ramp through the rail's 1 Ohm
vsup supply 0 pwl(0 0 {t_ramp} {vdd})
rsup supply vdd 1

* EN tied to the supply, other inputs low, each through 1 kOhm
ren vdd en 1k
rinjoff injoff 0 1k
rsptat sptat 0 1k
rsvbe svbe 0 1k
rsvref svref 0 1k

* Ramp length as a node, for the measures
vramp ramp_us 0 {ramp_us}

xdut vdd 0 en injoff sptat svbe svref vref ready test arcrest

* Loads
cvref vref 0 2p
ctest test 0 20p
rtest test 0 100meg
cready ready 0 50f

.save v(vref) v(ready) v(supply) v(ramp_us) i(vsup) v(xdut.vb) v(xdut.va)
.tran 0.1u {t_stop} 0 0.25u

* Write the waveforms for bench/measure.py
.control
run
rusage totcputime
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata power_up.dat v(vref) v(ready) v(supply) i(vsup) v(ramp_us) v(xdut.vb) v(xdut.va)
.endc
.end
