# Signed phase margin of the reference loop

## Symptom

bench/loop.spice computed the margin as 180 + phase at unity gain, folded into 0 to 360 degrees. A loop gain that lags by 200 degrees at unity gain (phase -200 degrees) then reads 340 degrees and meets loop_pm, although the loop is unstable.

## Cause

The fold treated the phase as an angle modulo 360 degrees. A margin must count the lag accumulated from low frequency, which can exceed 180 degrees.

## Fix

The deck now writes the loop gain (loop_db and the continuous phase loop_phase against frequency) to loop.dat, and `bench/measure.py loop` finds the first falling crossing of 0 dB. It unwraps the phase from the lowest frequency, refers it to the nearest multiple of 360 degrees there (the phase of a negative-feedback loop gain at DC), and reports 180 degrees less the lag at unity gain. A margin below zero is printed as it is. The measure fails, and prints no figure, when the loop gain is below 0 dB at the lowest frequency, when its phase there is more than 45 degrees from a whole turn (positive feedback), or when it never falls through 0 dB.

The known-answer tests in tests/test_measure.py build two loop gains from real poles, with the unity-gain frequency found by bisection and the margin from the pole phases:

| Loop gain | Expected margin | Cases |
|---|---|---|
| 10^4 over poles at 10 Hz and 70.71 kHz | 45.0 degrees | as computed |
| 10^4 over poles at 10 Hz, 23 kHz and 23 kHz | -20.0 degrees | phase wrapped into +-180 degrees and unwrapped, and offset by +360, -360 and +720 degrees |

The old formula gives 340 degrees for the second loop. A phase offset of 180 degrees, a gain that never reaches 0 dB and one that never leaves it must fail, and they do.
