* Arcrest test mux while running

.include spice/arcrest.spice

* Supply ramp through the rail's 1 Ohm
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1

* EN tied to the supply, INJ_OFF low, each through 1 kOhm
ren vdd en 1k
rinjoff injoff 0 1k

* Eight select events with 1 ns edges. Six slots of 120 us from 60 us raise PTAT, PTAT,
* VBE, VBE, VREF and VREF at 10 us into the slot, each for 100 us. The last VREF select
* then hands over to PTAT, and PTAT to VBE, with no gap between them.
vsptat sptatsrc 0 pwl(0 0 70u 0 70.001u {vdd} 170u {vdd} 170.001u 0
+ 190u 0 190.001u {vdd} 290u {vdd} 290.001u 0
+ 770u 0 770.001u {vdd} 870u {vdd} 870.001u 0)
vsvbe svbesrc 0 pwl(0 0 310u 0 310.001u {vdd} 410u {vdd} 410.001u 0
+ 430u 0 430.001u {vdd} 530u {vdd} 530.001u 0
+ 870u 0 870.001u {vdd} 970u {vdd} 970.001u 0)
vsvref svrefsrc 0 pwl(0 0 550u 0 550.001u {vdd} 650u {vdd} 650.001u 0
+ 670u 0 670.001u {vdd} 770u {vdd} 770.001u 0)
rsptat sptatsrc sptat 1k
rsvbe svbesrc svbe 1k
rsvref svrefsrc svref 1k

* Precharge TEST for the first 5 us of each slot, to 0 V in the first slot of a select
* and to 0.6 V in the second. The switch is open before the select rises.
vprecharge precharge 0 pwl(0 0 180u 0 180.001u 0.6 186u 0.6 186.001u 0
+ 420u 0 420.001u 0.6 426u 0.6 426.001u 0
+ 660u 0 660.001u 0.6 666u 0.6 666.001u 0)
vprecharge_on precharge_on 0 pwl(0 0 60u 0 60.001u 1 65u 1 65.001u 0
+ 180u 0 180.001u 1 185u 1 185.001u 0
+ 300u 0 300.001u 1 305u 1 305.001u 0
+ 420u 0 420.001u 1 425u 1 425.001u 0
+ 540u 0 540.001u 1 545u 1 545.001u 0
+ 660u 0 660.001u 1 665u 1 665.001u 0)
sprecharge precharge test precharge_on 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e16

xdut vdd 0 en injoff sptat svbe svref vref ready test arcrest

* Loads
cvref vref 0 2p
ctest test 0 20p
rtest test 0 100meg
cready ready 0 50f

.save v(vref) v(ready) v(test) v(supply) v(xdut.vptat) v(xdut.va)
.tran 0.1u 990u 0 0.5u

.control
run

* Events: the select edge, the reading 0.2 us before the select falls or hands over, the
* end of the event's window, and the node read (0 VPTAT, 1 VBE, 2 VREF)
compose edge_at values 70u 190u 310u 430u 550u 670u 770u 870u
compose read_at values 169.8u 289.8u 409.8u 529.8u 649.8u 769.8u 869.8u 969.8u
compose end_at values 180u 300u 420u 540u 660u 770u 870u 980u
compose source values 0 0 1 1 2 2 0 1

* Evaluate the eight events
let supply_end = v(supply)[length(v(supply)) - 1]
let ready_low_count = 0
let settle_us = 0
let vref_dev_pct = 0
let read_err_ptat_pct = 0
let read_err_vbe_pct = 0
let read_err_vref_pct = 0
let failed = 0
let event = 0
while event < 8
  let edge = edge_at[event]
  let before = edge - 5e-6
  let event_end = end_at[event]
  let reading = read_at[event]
  let node = source[event]

  * Check READY from just before the edge to the end of the window
  let ready_min = -100
  meas tran ready_min min v(ready) from=$&before to=$&event_end
  if ready_min < -50
    let failed = failed + 1
  end
  if ready_min < supply_end / 2
    let ready_low_count = ready_low_count + 1
  end

  * Find the largest VREF deviation and when VREF last left its 1 % band
  let vref_before = -1
  meas tran vref_before avg v(vref) from=$&before to=$&edge
  let deviation = abs(v(vref) / vref_before - 1)
  let deviation_max = -1
  meas tran deviation_max max deviation from=$&edge to=$&event_end
  let deviation_end = -1
  meas tran deviation_end find deviation at=$&event_end
  let settle = 0
  if deviation_end > 0.01
    let settle = event_end - edge
  else
    if deviation_max > 0.01
      let back = -1
      meas tran back when deviation=0.01 cross=last from=$&edge to=$&event_end
      if back < 0
        let failed = failed + 1
      else
        let settle = back - edge
      end
    end
  end
  if (vref_before < 0) | (deviation_max < 0) | (deviation_end < 0)
    let failed = failed + 1
  end
  if settle * 1e6 > settle_us
    let settle_us = settle * 1e6
  end
  if deviation_max * 100 > vref_dev_pct
    let vref_dev_pct = deviation_max * 100
  end

  * Compare TEST with the selected node just before the select falls or hands over
  let test_end = -100
  meas tran test_end find v(test) at=$&reading
  let source_end = -100
  if node = 0
    meas tran source_end find v(xdut.vptat) at=$&reading
  end
  if node = 1
    meas tran source_end find v(xdut.va) at=$&reading
  end
  if node = 2
    meas tran source_end find v(vref) at=$&reading
  end
  if (test_end < -50) | (source_end <= 0)
    let failed = failed + 1
  end
  let error = 100 * abs(test_end - source_end) / source_end
  if (node = 0) & (error > read_err_ptat_pct)
    let read_err_ptat_pct = error
  end
  if (node = 1) & (error > read_err_vbe_pct)
    let read_err_vbe_pct = error
  end
  if (node = 2) & (error > read_err_vref_pct)
    let read_err_vref_pct = error
  end
  echo "event $&event: VREF before $&vref_before V, largest deviation $&deviation_max, settled after $&settle s, READY min $&ready_min V, TEST $&test_end V against $&source_end V"
  let event = event + 1
end

* Report the figures only if every measure succeeded
if failed = 0
  print ready_low_count
  print settle_us
  print vref_dev_pct
  print read_err_ptat_pct
  print read_err_vbe_pct
  print read_err_vref_pct
else
  echo "mux: $&failed measures failed, no figures"
end
.endc
.end
