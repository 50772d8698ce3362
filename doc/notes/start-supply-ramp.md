# READY high during the supply ramp

## Symptom

In the first run of bench/power_up.spice on the whole reference (typical, 10 us ramp, EN tied to the supply) READY followed VDD from about 3 us into the ramp until about 11 us, although no leg carried current. INJ stayed low over that time, so the injector did not act until the qualifiers finally discharged.

## Cause

PG rides on VDD during a ramp, because the gate capacitance of the legs couples it up and nothing drives it while EN is high. The comparator bias copies therefore stay off. In that version CMP_OUT and BIAS_SENSE were held low by stacks of ten 0.15 x 40 um NMOS with their gates on VDD. The large gate area coupled both nodes up with VDD, and the stacks, which only draw about 45 nA once VDD is well above a threshold, could not pull them down again within the ramp. Both qualifiers read high, RDY_B floated low and READY rose.

## Fix

The pull-downs are now 1:1 NMOS copies (MPD_CMP, MPD_BIAS) of an always-on reference: MREF, two 0.15 x 40 um PMOS in series with the gate at VSS, feeding the diode MNREF. The reference conducts as soon as VDD exceeds a threshold, the copies are short devices with little capacitance, and the PMOS channel couples to VSS rather than VDD. With this change READY stays low through the ramp at all three corners, and the same run with INJ_OFF held high from the start keeps READY low for the whole 40 us.
