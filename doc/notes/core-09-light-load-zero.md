# Phase margin lost at 0.1 mA after the tail current rose

## Failure

With a fixed stage-1 tail of 0.5 uA the phase margin at 0.1 mA fell from 88 to 26 degrees at tt (loop bench, schematic).

## Cause

The zero gm1/C_T of the slow path moved to about 1 MHz, above the 0.46 MHz crossover at light load, where the pass device and C_C make a double integrator.

## Fix

The fixed tail is 0.1 uA and C_T is 1.5 pF. Margins at tt became 60, 72, 108, 62 and 58 degrees from 0.1 to 10 mA.
