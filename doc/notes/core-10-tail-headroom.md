# Stage-1 tail sink out of saturation at 10 mA

## Failure

The project row tail_headroom (VDS of the tracking tail sink over its saturation voltage, at least 0.15 V at 10 mA) read -0.11 V at tt and 0.015 V at ss_cold (loop bench, schematic).

## Cause

The pair (1u/20u, later 10u/4u) needed a large VGS, so the tail node sat at 0.17 V, and the sense diode (4u/1u) put every sense copy in strong inversion with a saturation voltage near 0.25 V.

## Fix

The pair is 20u/2u, which lifts the tail node, and the sense diode and all its copies are eight times wider, which lowers their saturation voltage.
