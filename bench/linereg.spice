* Arcrest line regulation, 1.08 V to 1.32 V

.include spice/arcrest.spice

* Supply: start at 1.08 V, step to 1.32 V in 1 us once settled
vsup supply 0 pwl(0 0 10u 1.08 80u 1.08 81u 1.32 160u 1.32)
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


.save v(vref) v(ready)
.tran 0.1u 160u 0 0.5u

.control
run

* Fail a transient that stopped early
let tend = time[length(time) - 1]
if tend lt 159.9e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran vlow avg v(vref) from=70u to=80u
meas tran vhigh avg v(vref) from=150u to=160u
meas tran rdy find v(ready) at=159u
let line = abs(vhigh - vlow)*1000
if rdy lt 0.66
  echo "error: READY is low at the end, so the reference is not running"
  quit 1
end
echo "vref_low_v = $&vlow"
echo "vref_high_v = $&vhigh"
echo "line_mv = $&line"
.endc
.end
