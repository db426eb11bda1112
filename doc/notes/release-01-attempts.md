# Release overshoot: attempts

## Failure

On a release from 10 to 0.1 mA in 100 ns at VIN 1.8 V, VOUT rises to about VIN and stays there for microseconds (loadstep bench, tt, schematic: overshoot_mv 600). Only the slow path can pull X down, at its tail current over C_C.

## Attempt 1: over-voltage clamp on FB

A separate cell compared a fast copy of FB with VREF through a 2:1 pair that trips about 25 mV high. The fast copy followed FB through 200 kOhm and VS through 0.38 pF, to skip the 10 ns lag of the divider. The comparator drove a 40 um PMOS that pulled Y up and a small NMOS that pulled X down, and it drew 16 uA. The release overshoot fell only from 600 to 525 mV at tt.

## Cause

The comparator still needed about 25 ns, and VOUT rises by tens of millivolts a nanosecond on the release. Pulling X down does not reset the integrator, because the follower output F can fall only at its sink current, so the charge on C_C stays. Once Y reached VIN the follower lifted F back, C_C carried X up again and stage 2 turned the pass device on: the release went through three cycles. The pull-up, with the gain of a comparator, drove Y to VIN instead of to the light-load level.

Not kept, since it gave 75 mV for 16 uA and a limit cycle.

## Attempt 2: rise path against the average of VS

A mirror image of the droop path compared VS with its own 4 us average, with an NMOS detector eight times its replica against a fourfold PMOS threshold source, and drove a pre-biased 1:20 PMOS pull-up onto Y and a 1:2 pull-down on X. It shared the droop path's start-up hold. In a copy of the loadstep deck at tt and VIN 1.8 V (schematic) the overshoot fell from 600 to 117 mV, but VOUT then entered a limit cycle between 1.22 and 1.31 V at about 130 ns and was still 70 to 90 mV high 18 us later. The detector current grows exponentially with the rise, so the pull-up acts as a comparator and drives Y to VIN. It drew about 18 uA. It was not kept.

## Attempt 3: the revised loop structure

A class-AB stage 2 (its pull-up gate driven from X through 1 pF), a class-AB follower, C_C of 2 pF and a two-sided common-gate detector into X brought the release to 141 to 203 mV at tt and VIN 1.5 V in development runs of a copy of the loadstep deck, with VOUT back within about 2 us. The same structure undershoots by 257 to 393 mV on the step, so it is not on main (design note on the revised loop structure).

## Status

The row stays pending after three recorded attempts. The revised structure shows that a two-way fast path and a pull-up of Y driven from X take most of the overshoot away; what keeps it off main is the undershoot row.
