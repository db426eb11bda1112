# Droop comparator on FB oscillates during the load step

## Failure

A first droop path compared FB with VREF (weak-inversion pair with a 3:1 width ratio) and pulled the pass gate down through a 1:60 mirror. On the 0.1 to 10 mA step, VOUT swung between 0.74 V and 1.46 V at about 100 ns period for several microseconds, and the undershoot was 456 mV (loadstep bench, tt, schematic).

## Cause

FB reaches the pair through the divider and five levels of tap-mux switches, and lagged VS by 10 to 20 ns. A loop that must hold VOUT within 150 mV against a 10 mA ramp needs a crossover near 100 MHz, so a delay of that size turns it into a relaxation oscillator.

## Fix

The detector no longer looks at FB. It compares VS with its own average, taken through a 2.1 pF capacitor and a 2 MOhm rppd resistor (about 4 us), so it sees the fall of VS with no delay and is still blind to the trim code.
