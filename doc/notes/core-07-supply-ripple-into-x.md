# Supply ripple amplified at 100 kHz

## Failure

At 10 mA and VIN 1.5 V the regulator amplified supply ripple: psrr_100k_db was -12.7 dB at tt (psrr bench, AC from a settled transient, schematic). Below 10 kHz VOUT/VIN rose at 20 dB a decade from -48 dB at 10 Hz.

## Cause

Three faults added up. Stage 1 ran at 0.35 uA (gm1 1.1 uS), and with the pass device at a gm/gds of 8.8 at 0.3 V of dropout the loop gain was near 1 at 100 kHz. The coupling node Z2 follows DZ, and so VIN, through RZ below 13 kHz, so C_K injected VIN into X in the wrong sense. The common-gate device of the supply feed-forward ran at 0.25 uA, and its gm of 7 uS was below the 11 uS of C_ps at 100 kHz, so the feed-forward current arrived small and late.

## Fix

The stage-1 tail tracks 1/12 of the sense current (gm1 near 17 uS at 10 mA), the feed-forward device runs at 2.5 uA, and C_ps is 29 pF, sized in the psrr bench so that Y follows VIN by 1 + gds/gm of the pass device. psrr_100k_db went from -12.7 to +11.1 dB at tt (schematic). The row is still missed; see the attempts in psrr-01-attempts.md.
