* Arcrest test mux while running

.include spice/arcrest.spice

* Supply ramp through the rail's 1 Ohm
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1

* EN tied to the supply, INJ_OFF low, each through 1 kOhm
ren vdd en 1k
rinjoff injoff 0 1k

* Six 200 us slots from 60 us: PTAT, PTAT, VBE, VBE, VREF, VREF.
* In each slot the select rises at 10 us with 1 ns edges and falls 150 us later.
vsptat sptatsrc 0 pwl(0 0 70u 0 70.001u {vdd} 220u {vdd} 220.001u 0
+ 270u 0 270.001u {vdd} 420u {vdd} 420.001u 0)
vsvbe svbesrc 0 pwl(0 0 470u 0 470.001u {vdd} 620u {vdd} 620.001u 0
+ 670u 0 670.001u {vdd} 820u {vdd} 820.001u 0)
vsvref svrefsrc 0 pwl(0 0 870u 0 870.001u {vdd} 1020u {vdd} 1020.001u 0
+ 1070u 0 1070.001u {vdd} 1220u {vdd} 1220.001u 0)
rsptat sptatsrc sptat 1k
rsvbe svbesrc svbe 1k
rsvref svrefsrc svref 1k

* Precharge TEST for the first 5 us of each slot, to 0 V in the first slot of a
* select and to 0.6 V in the second. The switch is open before the select rises.
vprecharge precharge 0 pwl(0 0 260u 0 260.001u 0.6 266u 0.6 266.001u 0
+ 660u 0 660.001u 0.6 666u 0.6 666.001u 0
+ 1060u 0 1060.001u 0.6 1066u 0.6 1066.001u 0)
vprecharge_on precharge_on 0 pwl(0 0 60u 0 60.001u 1 65u 1 65.001u 0
+ 260u 0 260.001u 1 265u 1 265.001u 0
+ 460u 0 460.001u 1 465u 1 465.001u 0
+ 660u 0 660.001u 1 665u 1 665.001u 0
+ 860u 0 860.001u 1 865u 1 865.001u 0
+ 1060u 0 1060.001u 1 1065u 1 1065.001u 0)
sprecharge precharge test precharge_on 0 precharge_switch
.model precharge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e16

xdut vdd 0 en injoff sptat svbe svref vref ready test arcrest

* Loads
cvref vref 0 2p
ctest test 0 20p
rtest test 0 100meg
cready ready 0 50f

.save v(vref) v(ready) v(test) v(supply) v(xdut.vptat) v(xdut.va)
.tran 0.1u 1280u 0 0.5u

.control
run

* Evaluate the six events
let supply_end = v(supply)[length(v(supply)) - 1]
let ready_low_count = 0
let settle_us = 0
let read_err_ptat_pct = 0
let read_err_vbe_pct = 0
let read_err_vref_pct = 0
let failed = 0
let slot = 0
while slot < 6
  let edge = 70e-6 + 200e-6 * slot
  let before = edge - 5e-6
  let slot_end = edge + 190e-6
  let read_at = edge + 150e-6 - 0.2e-6

  * Check READY over the whole slot
  let ready_min = -100
  meas tran ready_min min v(ready) from=$&before to=$&slot_end
  if ready_min < -50
    let failed = failed + 1
  end
  if ready_min < supply_end / 2
    let ready_low_count = ready_low_count + 1
  end

  * Find when VREF last left its 1 % band
  let vref_before = -1
  meas tran vref_before avg v(vref) from=$&before to=$&edge
  let deviation = abs(v(vref) / vref_before - 1)
  let deviation_max = -1
  meas tran deviation_max max deviation from=$&edge to=$&slot_end
  let deviation_end = -1
  meas tran deviation_end find deviation at=$&slot_end
  let settle = 0
  if deviation_end > 0.01
    let settle = slot_end - edge
  else
    if deviation_max > 0.01
      let back = -1
      meas tran back when deviation=0.01 cross=last from=$&edge to=$&slot_end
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

  * Compare TEST with the selected node just before the select falls
  let test_end = -100
  meas tran test_end find v(test) at=$&read_at
  let source_end = -100
  if slot < 2
    meas tran source_end find v(xdut.vptat) at=$&read_at
  end
  if (slot = 2) | (slot = 3)
    meas tran source_end find v(xdut.va) at=$&read_at
  end
  if slot > 3
    meas tran source_end find v(vref) at=$&read_at
  end
  if (test_end < -50) | (source_end <= 0)
    let failed = failed + 1
  end
  let error = 100 * abs(test_end - source_end) / source_end
  if (slot < 2) & (error > read_err_ptat_pct)
    let read_err_ptat_pct = error
  end
  if ((slot = 2) | (slot = 3)) & (error > read_err_vbe_pct)
    let read_err_vbe_pct = error
  end
  if (slot > 3) & (error > read_err_vref_pct)
    let read_err_vref_pct = error
  end
  echo "slot $&slot: VREF before $&vref_before V, settled after $&settle s, READY min $&ready_min V, TEST $&test_end V against $&source_end V"
  let slot = slot + 1
end

* Report the figures only if every measure succeeded
if failed = 0
  print ready_low_count
  print settle_us
  print read_err_ptat_pct
  print read_err_vbe_pct
  print read_err_vref_pct
else
  echo "mux: $&failed measures failed, no figures"
end
.endc
.end
