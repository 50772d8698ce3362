* Arcrest line regulation, 1.08 V to 1.32 V

.include spice/arcrest.spice

* Supply: start at the corner's supply, settle at 1.08 V, then step to 1.32 V in 1 us
vsup supply 0 pwl(0 0 10u {vdd} 50u {vdd} 51u 1.08 100u 1.08 101u 1.32 150u 1.32)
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


* Limit the step to 0.1 us. With 0.5 us the start-up at slow, -20 C stops on a too
* small time step in the bipolars just after the ramp.
.save v(vref) v(ready)
.tran 0.1u 150u 0 0.1u

.control
run

* Fail a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 149.9e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* Preset every measure so that one that fails keeps an impossible value
let vlow = -1
let vhigh = -1
let rdylow = -1
let rdyhigh = -1
meas tran vlow avg v(vref) from=90u to=100u
meas tran vhigh avg v(vref) from=140u to=150u
meas tran rdylow find v(ready) at=99u
meas tran rdyhigh find v(ready) at=149u

* Check the working state on both sides of the step
if rdylow lt 0.54 or rdyhigh lt 0.66
  echo "error: READY is $&rdylow V before the step and $&rdyhigh V at the end, so the reference is not running"
  quit 1
end
if vlow lt 0.54 or vlow gt 0.66 or vhigh lt 0.54 or vhigh gt 0.66
  echo "error: VREF is $&vlow V before the step and $&vhigh V after it, outside 0.54 to 0.66 V"
  quit 1
end
echo "working state: VREF $&vlow V at 1.08 V and $&vhigh V at 1.32 V, READY high on both"

let line = abs(vhigh - vlow)*1000
echo "vref_low_v = $&vlow"
echo "vref_high_v = $&vhigh"
echo "line_mv = $&line"
.endc
.end
