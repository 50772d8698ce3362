* Arcrest error amplifier open-loop DC gain

* Supply through the rail's 1 Ohm
vsup supply 0 dc {vdd}
rsup supply vdd 1

* Bias as arcrest_sum gives it: M4 is one 4 x 5 um unit on PG, and each of M1 to M3 is
* four such units for its 3.7 uA, so IBIAS_AMP is about 0.93 uA
ibias vdd ibias dc 0.93u

* EN high and HOLD low, each through 1 kOhm
ren vdd en 1k
rhold hold 0 1k

* Common mode at VA = VBE1, 0.69 V at -20 C and 0.49 V at 110 C, linear in temperature
bcm cm 0 v = 0.69 - 0.2*(temper + 20)/130
vinp inp cm dc 0 ac 1

* Amplifier, OUT on the PG line as in the top level
xdut vdd 0 inp inn out ibias en hold arcrest_amp

* PG line: fourteen 4 x 5 um PMOS gates in arcrest_sum and 41 um2 of PMOS gate in
* arcrest_start, 321 um2 in all, whose Cox*W*L at 15.4 fF/um2 is 4.9 pF. The load is
* taken as 8 pF to cover overlap, junction and wiring capacitance.
cpg out 0 8p

* DC servo: a unity buffer of OUT returns to INN through 1 MOhm, and 1 F holds INN
* still, so the loop sets the operating point and is open above 1 uHz. The buffer keeps
* the servo from loading OUT, and the low resistance keeps the input pair's gate
* leakage (tens of pA at 110 C) from showing as millivolts of offset.
eservo sense 0 out 0 1
rservo sense inn 1meg
cservo inn 0 1

* A 1 TOhm shunt on every node keeps the first operating point off a singular matrix at
* MILLER, which only RZ ties to DC. The sparse solver with a pivot threshold of 0.1
* replaces KLU, as in the other AC benches (doc/notes/ac-solver.md).
.option sparse pivrel=0.1 rshunt=1e12

.control
op

* Check the operating point
let vout_op_v = v(out)
let vfirst_op_v = v(xdut.first)
let vmirror_op_v = v(xdut.mirror)
let vtail_op_v = v(xdut.tail)
let vcm_op_v = v(cm)
echo "vcm_op_v = $&vcm_op_v"
echo "vout_op_v = $&vout_op_v"
echo "vfirst_op_v = $&vfirst_op_v"
echo "vmirror_op_v = $&vmirror_op_v"
echo "vtail_op_v = $&vtail_op_v"
if vout_op_v lt 0.2 or vout_op_v gt v(vdd) - 0.2
  echo "error: OUT is not in its working range"
  quit 1
end

* Open-loop gain at 1 Hz, far below the first pole
ac lin 1 1 1
let gain_db = vdb(out)
echo "gain_db = $&gain_db"
.endc
.end
