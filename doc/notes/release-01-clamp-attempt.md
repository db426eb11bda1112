# Release overshoot: an over-voltage clamp that was not kept

## Failure

On a release from 10 to 0.1 mA in 100 ns at VIN 1.8 V, VOUT rises to about VIN and stays there for microseconds (loadstep bench, tt, schematic: overshoot_mv 600). Only the slow path can pull X down, at its tail current over C_C.

## Attempt

A separate cell compared a fast copy of FB with VREF through a 2:1 pair that trips about 25 mV high. The fast copy followed FB through 200 kOhm and VS through 0.38 pF, to skip the 10 ns lag of the divider. The comparator drove a 40 um PMOS that pulled Y up and a small NMOS that pulled X down, and it drew 16 uA. The release overshoot fell only from 600 to 525 mV at tt.

## Cause

The comparator still needed about 25 ns, and VOUT rises by tens of millivolts a nanosecond on the release. Pulling X down does not reset the integrator, because the follower output F can fall only at its sink current, so the charge on C_C stays. Once Y reached VIN the follower lifted F back, C_C carried X up again and stage 2 turned the pass device on: the release went through three cycles. The pull-up, with the gain of a comparator, drove Y to VIN instead of to the light-load level.

## Status

Not kept, since it gave 75 mV for 16 uA and a limit cycle. A proportional pull-up with limited gain, and a reset of X that holds F while C_C discharges, are needed. The release overshoot row stays pending; this is the first recorded attempt.
