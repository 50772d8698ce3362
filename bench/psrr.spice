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

* Take the operating point from a power-up. The DC solver is not trusted here: gmin
* stepping lands in a state with the legs fully on at the fast corner, and source
* stepping fails at the slow and fast corners. ngspice's transient operating point
* applies the supply as a step and lets the part settle for 100 us, more than 30 VREF
* time constants. A 10 us supply ramp there stops on a too small time step at the slow
* corner. The AC sweep repeats the same power-up for its own operating point.
* The sparse solver replaces KLU, which gave a wrong loop gain in the AC sweeps of the
* loop bench with the drawn amplifier at fast.
.option sparse

* Write the rejection for bench/measure.py, never leaving an older table behind
.control
shell rm -f psrr.dat
optran 0 0 0 100n 100u 0
op
let op_vref = v(vref)
let op_vdet = v(xdut.vdet)
let op_ready = v(ready)
let op_vdd = v(vdd)
ac dec 20 1 10meg
let rejection = -db(v(vref))
let vref_op = 0*rejection + op1.op_vref
let vdet_op = 0*rejection + op1.op_vdet
let ready_op = 0*rejection + op1.op_ready
let vdd_op = 0*rejection + op1.op_vdd
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata psrr.dat rejection vref_op vdet_op ready_op vdd_op
.endc
.end
