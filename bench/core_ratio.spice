* Arcrest core resistor ratio R3 over R1

* Currents in the ratio 40:9 bring VPTAT and VREF to about 0.5 V each, so both strings
* see the same bias. Q2's emitter junction is then reverse biased and R1 takes all of it.
.param iref = 3u
.param iptat = {iref * 40 / 9}
iptat 0 vptat {iptat}
iref 0 vref {iref}

xcore va vb vptat vref vdet vtap_hi vtap_lo 0 arcrest_core

.control
op
let r1 = v(vptat) / @iptat[dc]
let r3 = v(vref) / @iref[dc]
let ratio = r3 / r1
echo "R1 $&r1 Ohm, R3 $&r3 Ohm"
echo "r3_r1 = $&ratio"
.endc

.end
