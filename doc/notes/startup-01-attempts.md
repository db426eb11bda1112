# Start-up time and peak: attempts

The start-up rows (startup: within 2% at most 20 us after enable; startup_peak: at most 5% over the final value) are still missed. All figures are from the startup bench on the schematic at tt.

## Attempt 1: assist, hold and pre-bias

The first circuit added the start-up assist (a 1:32 pair that injects 1.5 uA into X while FB is more than 125 mV low), an enable hold of 2 us on Y and X, and a pre-bias of X from a replica of M5 (notes core-02 and core-04). With EN before the VIN ramp at 12 kOhm, VOUT ended at 1.63 V and never came back into regulation.

## Attempt 2: stage 1 at a higher tail current

With the stage-1 tail at 0.1 uA plus 1/12 of the sense current, and stage 2 able to turn off at ff_hot (note core-08), every case ends in regulation. Settling took 19 to 39 us and the peak was 36 to 37% at 12 kOhm.

## Attempt 3: coupling node held during enable

The surge at enable through C_K was removed (note core-11). With VIN first the peak fell to 3.8% at 12 kOhm. Settling still takes 30 to 39 us, and with EN before the VIN ramp VOUT still reaches VIN (peak 36.8%).

## Attempt 4: soft start and a tail boost

The amplifier's reference now ramps after the hold through 1.2 MOhm and 2.1 pF (2.5 us), and the stage-1 tail gains 1 uA while FB is more than 125 mV low or more than about 47 mV high. The feed-forward and detector source clamps were moved into their own wells, so that they discharge SP and SD quickly after a VIN ramp, and the switch that ties Z2 to DZ during the hold was widened (note core-11). At tt the worst settling time fell to 21.8 us and the 120 Ohm cases settle in 15.9 and 19.7 us with no peak, while the 12 kOhm cases still peak at 10.5% (VIN first) and 29.7% (EN first). A 4 uA boost gave 37% at 12 kOhm, and a boost on both sides without the soft start gave a relaxation between the two windows.

## Attempt 5: a power-up pulse on the hold

The worst case is EN before the VIN ramp. In a development run at ss_cold and 12 kOhm (schematic, the whole sign-off run's deck with only that case), X rises to about 1.2 V within the 0.1 us ramp, so VOUT reaches VIN as soon as ldo_start lets Y go, about 0.2 us after the ramp. A relaxation oscillation of Y and VOUT follows from 5 to 13 us, and VOUT then comes down from 1.47 V, which gives 35.0 us and 23.8%. With VIN first the same corner settles in 18.6 us with a 6.9% peak. Two things hold X high. The droop path's push mirror, which is not gated by the enable (note bench-07), charges X while VS is still at 0 V. The pre-bias switch MEX2 cannot conduct at ss_cold, because its gate sits at VIN while its source XPB is close to the threshold of M5, so VIN stays under XPB plus a threshold.

A pulse node in ldo_start, coupled to VIN through 1 pF and drained by a long NMOS, kept ENA low and pulled X to VSS for about 1.5 us after the ramp. It changed nothing that the row sees (36.5 us, 23.9%), because the push mirror drives X up again once the pulse ends. The change was not kept.

## Cause left

At 12 kOhm the soft-start ramp is nearly over by the time Y has travelled from VIN to the threshold of the pass device, so VOUT catches up with the ramp in a single step and overshoots before stage 1, at its light-load tail current, can lift Y again. The next design step is to start the ramp only once the pass device conducts, or to pre-bias Y near its threshold at the end of the hold.
