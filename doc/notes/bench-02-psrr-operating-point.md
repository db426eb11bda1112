# Supply rejection taken from an operating point with the regulator off

## Failure

The first psrr testbench ran an AC analysis from VIN with the start-up nodeset of the loop testbench. At tt, VIN 1.5 V and 10 mA it printed 5 dB of rejection about an operating point with VOUT at 0.088 V, Y at 0.62 V and the start-up flag set.

## Cause

Direct iteration, gmin stepping and source stepping all fail on this circuit. ngspice then finds the operating point by a transient from zero with constant sources, which ignores the nodeset and ends wherever that transient ends. With `.ic` instead of the nodeset, or with a supply ramp in that transient, the regulator also ended off at 1 mA. The loop testbench's own operating points at tt are off in the same way (VOUT 0.2 to 0.55 V at 0.1 to 3 mA).

## Fix

The psrr testbench now takes the rejection from a transient. The regulator starts at 0.1 mA, takes the full load at 20 us, and from 40 us VIN carries a 20 mV sine at 100 kHz. The 100 kHz parts of VIN, VOUT and Y are found by correlation with sine and cosine over four whole periods, after a straight line through the means of the two half windows is taken off. On a known linear network (a 300 kHz RC low-pass followed by a gain of 0.05, with 4.4 mV of drift on the output) the testbench printed 26.477 dB against 26.478 dB, and 46.470 dB against 46.478 dB with a gain of 0.005. The rejection figure is printed only when VOUT under load is between 1.1 and 1.3 V.
