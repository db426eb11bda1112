# First trim step under 4 mV at tt

## Failure

In a whole sign-off run the smallest trim step at tt was 3.98 mV (steps testbench, schematic), between code 0 (1.12014 V) and code 1 (1.12412 V); every other step was 4.4 mV or more.

## Cause

Code 0 was read 36 us after EN, when the start-up at 1 mA and the release of the droop path's 25 us hold had not fully settled, so it read about 2 mV high.

## Fix

The code counter starts at 60 us, so code 0 is read 66 us after EN. In a copy of that run the first step became 5.2 mV (1.11811 to 1.12329 V).
