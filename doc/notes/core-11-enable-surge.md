# VOUT to VIN at enable through the coupling capacitor

## Failure

About 150 ns after EN, VOUT rose from 0 to VIN within 10 ns, during the enable hold, and then fell back as the hold kept Y at VIN (startup bench, tt, VIN first, 12 kOhm, schematic). The start-up peak was 36%.

## Cause

As the bias came up, the common-gate devices charged SD and SP (C_ps is 29 pF) from the mirror diode MZ, and its copy drove Z2 from 0.2 V to VIN. C_K (20 pF) carried this into X, which rose to 1.2 V against the 1 um pre-bias switch, and stage 2 pulled Y down against the hold devices.

## Fix

A PMOS switch (MZH, gate DLY) ties Z2 to DZ while disabled and during the hold, and the pre-bias of X is ten times stiffer (20 uA through a replica ten times M5, a 4 um switch). The peak with VIN first fell to 3.8% at tt. The case with EN before the VIN ramp still reaches VIN; see the start-up attempts note.
