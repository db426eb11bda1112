# Start-up time measured on the wrong edge

## Failure

The first run of the bias testbench printed an enable-only start-up time of 20.0 us at tt, and iq_bias_ua came out negative.

## Cause

The last entry into the 10% band was searched over the whole run, so it found the collapse of the current when EN falls at the end, 20 us after EN rises. The supply current was read from the 0 V sense source with the wrong sign.

## Fix

The search now runs only between the enabling event and the falling edge of EN, and the sense current is taken as flowing from VIN into the cell. The enable-only start is then 0.89 us at tt (schematic). The testbench also leaves startup_us unprinted when the final current is below 0.5 uA, so that a bias that never starts fails the row instead of giving a short time on noise.
