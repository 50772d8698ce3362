* Arcrest temperature coefficient, box method

.include spice/arcrest.spice

vsup supply 0 {vdd}
rsup supply vdd 1

* EN on the supply, other inputs low, each through 1 kOhm
ren vdd en 1k
rinjoff injoff 0 1k
rsptat sptat 0 1k
rsvbe svbe 0 1k
rsvref svref 0 1k

xdut vdd 0 en injoff sptat svbe svref vref ready test arcrest

* Loads
cvref vref 0 2p
ctest test 0 20p
rtest test 0 100meg
cready ready 0 50f

* Working state hints. A DC solve can land in the zero-current state, which the
* measure rejects by its VREF and READY checks.
.nodeset v(xdut.pg)={vdd-0.5} v(xdut.va)=0.62 v(xdut.vb)=0.62 v(vref)=0.6 v(xdut.vdet)=0.6
.nodeset v(ready)={vdd} v(xdut.hold)=0

.dc temp -20 110 5

* Write the sweep for bench/measure.py
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tempco.dat v(vref) v(ready) v(vdd)
.endc
.end
