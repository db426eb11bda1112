# Start-up assist in a limit cycle with the main loop

## Failure

The first start-up assist released 30 mV under balance. In regulation at 1 mA, tt, FB sat about 40 mV low, so the assist switched on and off at about 25 kHz and VOUT rippled by 40 mV (start-up transient with an ideal bias, tt, schematic). A later version that latched the assist off after its first release lost the regulator altogether: an overshoot at release cleared the latch, and stage 1 alone could not bring Y back down.

## Cause

The assist is a comparator with gain; any threshold inside the main loop's own error turns the two into a bang-bang loop. Latching it off makes start-up depend on a single clean release.

## Fix

The assist pair is sized 1:32 (MA1 against MA2), so it balances with FB 125 mV under VREF, well outside the main loop's error once the standing currents were removed from stage 1. The latch was dropped.
