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
* corner, and so did the step with 100 ns pseudo-transient steps once every block was
* drawn (the extracted bipolars' self-heating received NaN), so the steps are 50 ns.
* The AC sweep repeats the same power-up for its own operating point.
* The sparse solver with a pivot threshold of 0.1 replaces KLU, because both KLU and the
* sparse solver's default threshold returned wrong AC solutions (doc/notes/ac-solver.md).
* A 1 TOhm shunt on every node gives the drawn blocks' floating nets a DC path, without
* which the AC solution at 1 Hz missed the DC slope by 1.5 dB at tt with every solver.
.option sparse pivrel=0.1 rshunt=1e12

* Write the rejection for bench/measure.py, never leaving an older table behind
.control
shell rm -f psrr.dat
optran 0 0 0 50n 100u 0
op
let op_vref = v(vref)
let op_vdet = v(xdut.vdet)
let op_ready = v(ready)
let op_vdd = v(vdd)

* Take the DC slope of VREF from two operating points 10 mV either side. Newton's method
* lands within a few nV of the same point from either solver, far below the 60 uV step.
let vsup_dc = @vsup[dc]
let vsup_high = vsup_dc + 0.01
let vsup_low = vsup_dc - 0.01
alter vsup dc = $&op1.vsup_high
op
let shift_uv = (v(vref) - op1.op_vref)*1e6
set vref_high_uv = $&shift_uv
alter vsup dc = $&op1.vsup_low
op
let shift_uv = (v(vref) - op1.op_vref)*1e6
set vref_low_uv = $&shift_uv
alter vsup dc = $&op1.vsup_dc

ac dec 20 1 10meg
let rejection = -db(v(vref))

* Fail an AC solution that disagrees with the DC slope. Both solvers of ngspice have
* returned wrong AC solutions of this circuit (doc/notes/ac-solver.md).
let dc_rejection_db = -db(abs($vref_high_uv - $vref_low_uv)*1e-6/0.02)
let ac_rejection_db = rejection[0]
echo "dc_rejection_db = $&dc_rejection_db"
echo "ac_rejection_1hz_db = $&ac_rejection_db"
if abs(ac_rejection_db - dc_rejection_db) gt 1
  echo "error: the AC rejection at 1 Hz is $&ac_rejection_db dB, the DC slope gives $&dc_rejection_db dB"
  quit 1
end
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
