# Supply rejection at 100 kHz: attempts

The row psrr_100k (at least 20 dB at 100 kHz, 10 mA, VIN 1.5 V, every corner) is still missed. All figures are from the psrr bench (AC from a settled transient) on the schematic.

## Attempt 1: loop gain and feed-forward

The stage-1 tail was raised to 1/12 of the sense current, the common-gate device of the supply feed-forward to 2.5 uA, and C_ps to 29 pF (note core-07). The rejection went from -12.7 dB to 15.0 dB at tt, 18.5 dB at ss_cold and 11.1 dB at ff_hot.

## Attempt 2: twice the tail again

With the tail at 1/6 of the sense current and a pair of 40u/2u, the regulator lost regulation at ff_hot, 10 mA and VIN 1.5 V (VOUT 1.126 V at the operating point), and the tail headroom at ss_cold fell to 0.144 V. The change was not kept.

## Attempt 3: feed-forward capacitor and a direct capacitor onto Y

With the droop path in place the rejection at ff_hot is 8.9 dB. At ff_hot, Y must follow VIN by 1.131 (the loop's own ratio at 10 Hz), while at 100 kHz it follows by 1.093. Raising C_ps from 29 to 38 pF moved that only to 1.097 (10.4 dB), and a capacitor of 2.4 to 9.6 pF from VIN straight onto Y changed nothing, because Y is a low-impedance node inside the inner loop at 100 kHz. Neither change was kept.

## Cause left

At 0.3 V of dropout the pass device has a gm/gds near 9, so every 1% error in the way Y follows VIN appears nearly tenfold at VOUT, and the loop gain at 100 kHz is near 10. The feed-forward through C_ps sets Y/VIN by a ratio of capacitors, while the ratio that is needed, 1 + gds/gm of the pass device, moves with corner. Below 13 kHz the coupling node Z2 follows VIN through RZ and injects into X in the wrong sense. The next steps are a longer pass device for a higher gm/gds, and a feed-forward whose gain follows gds/gm.
