* Arcrest error amplifier offset in its loop

.include spice/arcrest.spice

* Supply through the rail's 1 Ohm
vsup supply 0 dc {vdd}
rsup supply vdd 1

* EN high, other inputs low, each through 1 kOhm
ren vdd en 1k
rinjoff injoff 0 1k
rsptat sptat 0 1k
rsvbe svbe 0 1k
rsvref svref 0 1k

* Whole reference. The loop forces VB - VA to the amplifier's input offset, so the
* core and legs add their own mismatch to no figure here.
xdut vdd 0 en injoff sptat svbe svref vref ready test arcrest

* Loads
cvref vref 0 2p
ctest test 0 20p
rtest test 0 100meg
cready ready 0 50f

* Newton's method stalls in the resistor strings, so the operating point is a pseudo-
* transient of 100 us from zero with every source on, in which the start-up cell acts.
* Some mismatch samples stop that transient on a singular matrix in the resistor model.
* A 1 TOhm shunt on every node (1 pA at 1 V) prevents this and moves VB - VA by under 1 uV.
.option klu rshunt=1e12

.control
optran 0 0 0 100n 100u 0
let vref_op_v = -1
op

* Reject any state but the working one
let vref_op_v = v(vref)
let ready_op_v = v(ready)
let hold_op_v = v(xdut.hold)
let vdd_op_v = v(vdd)
echo "vref_op_v = $&vref_op_v"
if vref_op_v lt 0.5 or vref_op_v gt 0.7
  echo "error: VREF is not in the working state"
  quit 1
end
if ready_op_v lt vdd_op_v/2 or hold_op_v gt vdd_op_v/2
  echo "error: READY is low or HOLD is high, so the start-up cell is still acting"
  quit 1
end

* Input offset, positive with VB above VA
let vos_mv = (v(xdut.vb) - v(xdut.va))*1000
echo "vos_mv = $&vos_mv"

* Input pair headroom
let vds_m1 = v(xdut.xamp.mirror) - v(xdut.xamp.tail)
let vds_m2 = v(xdut.xamp.first) - v(xdut.xamp.tail)
let vds_pair_v = vds_m1
if vds_m2 lt vds_m1
  let vds_pair_v = vds_m2
end
let pg_op_v = v(xdut.pg)
echo "pg_op_v = $&pg_op_v"
echo "vds_pair_v = $&vds_pair_v"
.endc
.end
