# VOUT rises while EN is low

## Failure

With EN low through a 1 us VIN ramp, VOUT peaked at 0.76 V at tt, 0.57 V at ss_cold and 1.05 V at ff_hot with VDDL present, and at 0.78, 0.65 and 1.03 V with VDDL absent (sources of the startup bench, 12 kOhm load, schematic). VOUT then decayed over about 10 us in a train of pulses.

## Cause

Two paths let go of Y.

While VIN is below about 0.6 V the enable level shifter is undefined. ENH rides at about 0.57 VIN and ENHB at 0.1 to 0.2 VIN, so MEY (gate ENH) is off. With VDDL absent the latch resolves late, and both outputs sit near VIN until about 0.8 us at ss_cold. Every hold that takes ENH or ENHB directly can therefore release during the ramp.

The droop path has no bias while disabled (NB at VSS, PB at VIN). Its detector gate GD is tied to VS by CSENSE and reaches VIN only through RAVG (about 4 us), so MDET turns on as VIN ramps, G rises to 0.6 to 0.9 V, MPULL pulls Y down and MXO pushes X up. G then rose again with each fall of VOUT (CSENSE couples VS into GD), which gave the train of pulses.

## Fix

ldo_start decodes the enable afresh on VIN. ENA is high only while ENH is high and ENHB is low, and capacitors to VIN on the inverted input and to VSS on ENA keep it low while the shifter is undefined. ENA stayed under 0.09 V in every off run. ENA gates the hold of Y, a 50 um PMOS, and a series switch below the droop path's pull-down MPULL, which stays open until the enable is asserted. A second switch below the push mirror MXN was taken out again, because it made the operating point of the small-signal benches fail at ss_cold (design note on the small-signal runs on a fallen-back operating point). MEY is taken out of ldo_core.

## Remaining

With no load, VOUT reached 0.094 V at tt, 0.082 V at ss_cold and 0.119 V at ff_hot (VDDL absent, the worse case by under 2 mV; 0.120 V at ff_hot once the push switch was taken out), so the off_vout row still fails at ff_hot. Most of it is charge that CFOLLOW (5 pF from VS to Y) carries into VOUT while the hold drives Y up with VIN. With CFOLLOW disconnected in a trial netlist, the peak was 0.025, 0.020 and 0.034 V. With the 12 kOhm load the peak was 0.079 V at ff_hot. Held off for 150 us at ff_hot, VOUT settles at 12 mV, set by leakage into the divider. A larger hold did not help, because below the PMOS threshold no device holds Y.

The start-up figures moved as follows. Before is the whole sign-off run that the README reports, after is the startup bench at the three corners on this circuit (worst over the corners, schematic).

| Figure | Before | After |
|---|---|---|
| Start-up to 2%, 12 kOhm | 31.0 us | 31.5 us (tt, EN before VIN) |
| Start-up to 2%, 120 Ohm | 29.9 us | 20.9 us (ss_cold) |
| Start-up peak, 12 kOhm | 38.9% | 23.9% (ss_cold) |
| Start-up peak, 120 Ohm | 8.7% | 1.5% (ff_hot) |

With VIN first, the old runs started from the VOUT that this fault left before EN (0.27 to 0.38 V around EN at tt, 120 Ohm).

The start-up current of the revised structure was built in the same cell: a 2.2 pF ramp precharged to VIN while disabled and discharged at 0.25 uA from NB, driving a source follower onto 200 kOhm and a 1:1 PMOS mirror into X, switched by ENA. On its own bench, with X held at 0.8 V, it gave 2.70, 1.84 and 3.69 uA 1 us after EN and fell under 0.1 uA 9.4, 10.9 and 7.3 us after EN (tt, ss_cold, ff_hot). Joined to X of the present core, it lengthened the start-up with EN before VIN from 31.5 to 33.6 us (tt, 12 kOhm), because that core ramps its reference after a hold and has an assist of its own. The current source is therefore not on main; it belongs with the revised core (design note on the revised loop structure).
