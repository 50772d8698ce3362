* Arcrest temperature coefficient, box method

.include spice/arcrest.spice

* Supply: ramp to the corner's supply in 10 us, then hold
vsup supply 0 pwl(0 0 10u {vdd} 70u {vdd})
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

* Take each point from a power-up transient, not from a DC solve. The DC solver is not
* trusted here: gmin stepping lands in a state with the legs fully on at the fast corner,
* source stepping fails at -20 C and at the fast corner, and a .dc temp sweep continued
* from one point drifts by up to 4 mV from the true solution. VREF is averaged over
* 65 us to 70 us, more than 20 VREF time constants after the ramp.
*
* Use KLU and steps of at most 0.25 us. Each point costs one start-up, so the sweep
* takes 10 C steps to keep the sign-off run within its time. At the fast corner the
* curve is smooth enough that 5 C steps and 50 ns steps gave the same extremes.
.option klu
.save v(vref) v(xdut.vdet) v(ready) v(vdd)

* Write one row per temperature for bench/measure.py, never leaving an older table behind
.control
shell rm -f tempco.dat
echo "temp-sweep v(vref) v(xdut.vdet) v(ready) v(vdd)" > tempco.dat
foreach temperature -20 -10 0 10 20 30 40 50 60 70 80 90 100 110
  option temp=$temperature
  setplot const
  destroy all

  * Preset impossible values, kept if a measure fails
  let vref_end = -1
  let vdet_end = -1
  let ready_end = -1
  let supply_end = -1
  tran 0.25u 70u 0 0.25u
  meas tran vref_end avg v(vref) from=65u to=70u
  meas tran vdet_end avg v(xdut.vdet) from=65u to=70u
  meas tran ready_end find v(ready) at=70u
  meas tran supply_end find v(vdd) at=70u
  echo "$temperature $&vref_end $&vdet_end $&ready_end $&supply_end" >> tempco.dat
  echo "at $temperature C: VREF $&vref_end V, VDET $&vdet_end V, READY $&ready_end V"
end
.endc
.end
