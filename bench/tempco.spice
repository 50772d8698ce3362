* Arcrest temperature coefficient, box method

.include spice/arcrest.spice

* Length of each run and its largest time step: sign-off holds 70 us in steps of at most
* 0.25 us, and `make tempco-settled` holds 5 ms in steps of at most 10 us
.param hold_us=70
.param step_us={hold_us > 70 ? 10 : 0.25}
.csparam t_hold={hold_us*1u}
.csparam t_step={step_us*1u}
.csparam t_from={hold_us*1u - 20*step_us*1u}

* Supply: ramp to the corner's supply in 10 us, then hold
vsup supply 0 pwl(0 0 10u {vdd} {hold_us*1u} {vdd})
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
* the last 20 time steps of the run, 5 us in sign-off.
*
* Sign-off reads VREF 55 us to 60 us after the ramp, more than 20 VREF time constants.
* TEST still charges then, on its 20 pF and 100 MOhm, through the leakage of the off
* mux, and at the fast corner VREF still falls with it, so that the sign-off figure
* there is low. The 5 ms run reads VREF once TEST has settled (doc/notes/tempco-settled.md).
*
* Use KLU. Each point costs one start-up, so the sweep takes 10 C steps to keep the
* sign-off run within its time. At the fast corner the curve is smooth enough that 5 C
* steps and 50 ns steps gave the same extremes.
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
  tran $&t_step $&t_hold 0 $&t_step
  meas tran vref_end avg v(vref) from=$&t_from to=$&t_hold
  meas tran vdet_end avg v(xdut.vdet) from=$&t_from to=$&t_hold
  let ready_end = v(ready)[length(v(ready)) - 1]
  let supply_end = v(vdd)[length(v(vdd)) - 1]
  echo "$temperature $&vref_end $&vdet_end $&ready_end $&supply_end" >> tempco.dat
  echo "at $temperature C: VREF $&vref_end V, VDET $&vdet_end V, READY $&ready_end V"
end
.endc
.end
