* Arcrest enable pulses while running

.include spice/arcrest.spice

* Supply ramp through the rail's 1 Ohm
vsup supply 0 pwl(0 0 10u {vdd})
rsup supply vdd 1

* EN follows the ramp, then drops for 0.1, 0.5, 2, 5 and 25 us, each pulse 60 us after the last
ven ensrc 0 pwl(0 0 10u {vdd}
+ 80u {vdd} 80.001u 0 80.101u 0 80.102u {vdd}
+ 140u {vdd} 140.001u 0 140.501u 0 140.502u {vdd}
+ 200u {vdd} 200.001u 0 202.001u 0 202.002u {vdd}
+ 260u {vdd} 260.001u 0 265.001u 0 265.002u {vdd}
+ 320u {vdd} 320.001u 0 345.001u 0 345.002u {vdd})
ren ensrc en 1k

* Other inputs low through 1 kOhm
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

.save v(vref) v(ready) v(ensrc)
.tran 0.1u 400u 0 0.5u

* Write the waveforms for bench/measure.py
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata en_pulse.dat v(vref) v(ready) v(ensrc)
.endc
.end
