# Feed-forward node pumped by the VIN ramp while disabled

## Failure

In the steps bench (VIN ramp of 1 us, EN at 2 us, tt, schematic) the regulator came up, dropped back to 0 V and stayed there for tens of microseconds.

## Cause

While disabled the source node SP of the feed-forward device floats, and C_ps (18 pF) couples the VIN ramp onto it. After enable the 0.25 uA sink needs about 100 us to bring SP back, and until then the feed-forward device is off and its replica pulls X down.

## Fix

SP and the detector source SD are held at VSS while disabled (MSPR, MSDR), and small PMOS clamps (MSPC, MSDC) bound both nodes near 0.5 V after a fast rise of VIN or VOUT.
