# Stage-1 offset from the standing currents in its mirror

## Failure

With the detector and feed-forward currents returned through the stage-1 mirror (M3, M4) and matched by replica sinks on X, the amplifier needed FB 55 mV under VREF to carry 1 mA at tt (open-loop run with VOUT held, schematic). At 10 mA the regulated VOUT sat 60 to 100 mV low, FB reached the start-up assist's threshold, and the loop ran into a 1.7 to 3.7 MHz relaxation oscillation between the two (loop bench settling transient, tt, schematic).

## Cause

The mirror carried 1 to 11 uA of standing current against a pair of tens to hundreds of nA. The output resistance of M4 at that current and the VSD difference between D and X gave stage 1 a gain near 1 and an error current that the pair had to cancel. This is the case raised against the plan in the second review (mismatch of the detector and feed-forward currents).

## Fix

The detector and the feed-forward device now drain into their own PMOS diode (MZ). A 1:1 copy (MZO) drives X through C_K (20 pF), with replica sinks and a 600 kOhm resistor back to the diode, so that no standing current reaches X. M3 and M4 carry only the pair current. At tt the regulated VOUT is 1.1915 V at 0.1 mA and 1.2007 V at 10 mA at code 16 (loop bench settling transient, schematic).
