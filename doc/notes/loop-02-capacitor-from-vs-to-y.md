# The droop path's 5 pF from VS to Y sets the heavy-load crossover

## Finding

The regulator loop crosses at 41.9 MHz with 94 deg of margin at tt and 10 mA, far above the plan's 3 to 12 MHz (loop bench in the whole sign-off run of commit 10152d2, schematic). With the Y end of the droop path's CFOLLOW (5 pF from VS to Y) moved to VS in a scratch copy, the same bench at tt gave 25.5 MHz and 53 deg at 10 mA, and 2.49 MHz and 89 deg at 0.1 mA against 2.89 MHz and 97 deg with it (signoff sim, not a CI run).

## Cause

Above the inner loop's bandwidth the capacitor and the 3.6 pF gate of the pass device form a divider from VS to Y, a path without a pole of its own. At 10 mA, where the pass device's gm is near 55 mS, it carries the loop past 40 MHz and adds about 40 deg.

## Status

The capacitor stays, since the present circuit's margins and its undershoot rest on it. The revised structure was tried with and without it (design note on the revised loop structure).
