# Late onset of the pull-down

## Failure

With the ringing removed, the minimum of VOUT came 25 ns after the start of the ramp and the undershoot stayed near 205 mV (loadstep bench, tt, schematic), although the shelf that followed was only 120 to 150 mV deep.

## Cause

Without any response the rail falls 0.5 mV/ns² times the square of the time into the ramp, or 200 mV after 20 ns. The pull-down gate rested at 0 V behind the dead-zone sink and needed 10 ns of the few microamperes of excess detector current to reach the threshold of the pull-down device.

## Fix

MCLAMP, a source follower biased from a replica stack (MBIAS1, MBIAS2), supplies the part of MTHR that MDET does not, so G rests about 0.2 V under the level at which MPULL conducts instead of at 0 V. MDET is eight times the replica and MTHR takes 12 uA, so the excess current that lifts G is several times larger, and MPULL is 40 times MGATE. The minimum of VOUT moved to 21 ns and the undershoot fell to 151 mV in the exploratory deck.
