* Arcrest supply rejection

.include spice/arcrest.spice

vsup supply 0 dc {vdd} ac 1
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

* Working state hints. A DC solve can land in the zero-current state, so the
* operating point is printed and the measure rejects a dead one.
.nodeset v(xdut.pg)={vdd-0.5} v(xdut.va)=0.62 v(xdut.vb)=0.62 v(vref)=0.6 v(xdut.vdet)=0.6
.nodeset v(ready)={vdd} v(xdut.hold)=0

* Write the rejection for bench/measure.py
.control
op
let op_vref = v(vref)
let op_ready = v(ready)
let op_vdd = v(vdd)
ac dec 20 1 10meg
let rejection = -db(v(vref))
let vref_op = 0*rejection + op1.op_vref
let ready_op = 0*rejection + op1.op_ready
let vdd_op = 0*rejection + op1.op_vdd
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata psrr.dat rejection vref_op ready_op vdd_op
.endc
.end
