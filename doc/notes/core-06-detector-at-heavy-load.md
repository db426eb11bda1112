# Detector sink in triode and a latch through the coupling resistor at 10 mA

## Failure

After the detector was moved to its own diode, the detector source SD fell to 0 V at 10 mA and the coupling node Z2 to 0.02 V; the fast path was dead and the loop crossed over at 0.3 MHz (loop bench, tt, schematic).

## Cause

With VB2 at 0.27 V the detector's VGS at 10 uA took SD below the saturation voltage of its tracking sink, so the sink's copy on Z2 carried more than the mirror supplied. The resistor from Z2 to the common-gate bias then pulled that bias down, which cut the detector further: a latch.

## Fix

VB2 is 0.4 V (RB 200 kOhm), the detector is 40 um wide, the tracking sinks are 4 um long, and the coupling resistor returns to the detector's own diode (DZ), which makes its feedback negative.
