# Start-up settling read past the end of the run

## Failure

The first startup testbench at tt (schematic) printed settle_vin_first_us = 40, the whole run after EN, although VOUT had settled 31.3 us after EN.

## Cause

The check that VOUT ends inside the 2% band was a `meas find ... at=` on the last time of the run. The last time point lies a rounding error short of it, so the measure failed and the default of "not settled" was kept.

## Fix

The band at the end of the run is read from the last sample of the vector. Each case's figures are printed only when VOUT ends between 1.1 and 1.3 V, so that a regulator that settles to a wrong level (0.86 V with 120 Ohm at tt) is not reported as started.
