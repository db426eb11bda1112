# Start-up time and peak: three attempts

The start-up rows (startup: within 2% at most 20 us after enable; startup_peak: at most 5% over the final value) are still missed. All figures are from the startup bench on the schematic at tt.

## Attempt 1: assist, hold and pre-bias

The first circuit added the start-up assist (a 1:32 pair that injects 1.5 uA into X while FB is more than 125 mV low), an enable hold of 2 us on Y and X, and a pre-bias of X from a replica of M5 (notes core-02 and core-04). With EN before the VIN ramp at 12 kOhm, VOUT ended at 1.63 V and never came back into regulation.

## Attempt 2: stage 1 at a higher tail current

With the stage-1 tail at 0.1 uA plus 1/12 of the sense current, and stage 2 able to turn off at ff_hot (note core-08), every case ends in regulation. Settling took 19 to 39 us and the peak was 36 to 37% at 12 kOhm.

## Attempt 3: coupling node held during enable

The surge at enable through C_K was removed (note core-11). With VIN first the peak fell to 3.8% at 12 kOhm. Settling still takes 30 to 39 us, and with EN before the VIN ramp VOUT still reaches VIN (peak 36.8%).

## Cause left

The slow path slews Y at its tail current over C_C, about 7 mV/us at light load. After the hold, Y needs 15 to 20 us to travel from VIN to the threshold of the pass device. Once the pass device conducts, VOUT rises at about 0.3 V/us, and Y cannot rise the 0.1 V that would stop it before VOUT reaches VIN. The next design step is a boost of the stage-1 tail outside an error window at FB, in both directions, with a pre-bias of Y near the threshold of the pass device at the end of the hold.
