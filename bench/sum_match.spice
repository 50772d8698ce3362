* Arcrest summing legs systematic current matching

* Supply, and EN high so MPU is off
vsup vdd 0 dc {vdd}
ven en 0 dc {vdd}

* Drains held at their working voltages. VA and VB sit at VBE1, 0.69 V at -20 C and
* 0.49 V at 110 C, linear in temperature. VREF and VDET sit at 0.6 V, IBIAS_AMP at the
* amplifier's bias diode. Each source's current is its leg's current.
bvbe vbe 0 v = 0.69 - 0.2*(temper + 20)/130
vva va vbe dc 0
vvb vb vbe dc 0
vvref vref 0 dc 0.6
vvdet vdet 0 dc 0.6
vvib ibias_amp 0 dc 0.5

* Gate line, swept below
vpg pg 0 dc 0.7

xdut vdd 0 pg va vb vref vdet ibias_amp en arcrest_sum

.control
* Leg current at typical. The corners move it by about 10 % with the rppd sheet, which
* changes the figure by under 0.005 %, so one value serves them all.
let ileg = 3.7e-6

* Coarse sweep of PG, then a fine one around the working point
dc vpg 0.2 1.3 2e-3
let i1 = i(vva)
meas dc pg_coarse when i1=$&ileg cross=last
let pg_low = pg_coarse - 5e-3
let pg_high = pg_coarse + 5e-3
dc vpg $&pg_low $&pg_high 50e-6

* Ratios at the working point. A measure that fails leaves its ratio at 0, which the
* row then rejects as a 100 % error.
let ratio21 = 0
let ratio31 = 0
let ratio53 = 0
let i1 = i(vva)
let r21 = i(vvb) / i(vva)
let r31 = i(vvref) / i(vva)
let r53 = 4 * i(vvdet) / i(vvref)
meas dc pg_v when i1=$&ileg cross=last
meas dc ratio21 find r21 when i1=$&ileg cross=last
meas dc ratio31 find r31 when i1=$&ileg cross=last
meas dc ratio53 find r53 when i1=$&ileg cross=last
let err21 = 100 * abs(ratio21 - 1)
let err31 = 100 * abs(ratio31 - 1)
let err53 = 100 * abs(ratio53 - 1)
let leg_err_pct = err21
if err31 gt leg_err_pct
  let leg_err_pct = err31
end
if err53 gt leg_err_pct
  let leg_err_pct = err53
end
echo "pg_v = $&pg_v"
echo "err21_pct = $&err21"
echo "err31_pct = $&err31"
echo "err53_pct = $&err53"
echo "leg_err_pct = $&leg_err_pct"
.endc

.end
