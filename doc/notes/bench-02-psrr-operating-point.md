# Supply rejection taken about an operating point with the regulator off

## Failure

The first psrr testbench ran an AC analysis from VIN as a plain deck, with the start-up nodeset of the loop testbench. At tt, VIN 1.5 V and 10 mA it printed 5 dB of rejection about an operating point with VOUT at 0.088 V, Y at 0.62 V and the start-up flag set. Run as a plain deck with the later options (gmin=1e-10, rshunt=1e12), the operating point has VOUT at 0 V, and the rejection read 42 dB.

## Cause

Direct iteration, gmin stepping and source stepping all fail on this circuit. ngspice then finds the operating point by a transient from zero with constant sources, which ignores the nodeset and ends wherever that transient ends. With `.ic` instead of the nodeset, or with a supply ramp in that transient, the regulator also ended off at 1 mA.

## Fix

The psrr testbench is written for benches/acrun.py, which runs a start-up transient first and then the AC deck with every node voltage of its end as a .nodeset. The deck prints its figures only when VOUT at the operating point is between 1.1 and 1.3 V, so that a plain-deck run fails the row instead of reporting a wrong figure.

As a cross-check, the rejection was also taken from a transient with a 20 mV sine at 100 kHz on VIN, by correlating VIN, VOUT and Y with sine and cosine over four periods. On the same schematic the two agreed to within 1.1 dB at tt, ss_cold and ff_hot (for example −12.71 dB from AC and −12.83 dB from the transient at tt, VIN 1.5 V). The transient moved the mean of VOUT by 37 to 89 mV, so the regulator is not small-signal at that amplitude, and the AC figure is the one reported.
