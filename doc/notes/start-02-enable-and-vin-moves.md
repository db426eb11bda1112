# VOUT out of regulation with EN high through a VIN ramp, and on moves of VIN

## Failure

These runs held code 16 by OVR, drove VIN from an ideal source, and used the schematic with the core extracted. No bench of the project holds them and they are not CI runs. Their decks are not in the project, and they were not repeated when this note was written.

- EN high through a VIN ramp from 0 to 1.8 V in 50 us, ff_hot, 12 kOhm: VOUT followed VIN up for the rest of the ramp. It then stayed far above 1.2 V and swung for hundreds of microseconds, so it did not come into regulation. At tt the same ramp still swung by tens of millivolts long after it. With EN raised after VIN was up, every corner started.
- VIN from 1.5 to 1.8 V in 10 us, held for 30 us, and back in 10 us, at 10 mA: VOUT left regulation by far more than the trim tolerance at ss_cold and ff_hot, and kept drifting for tens of microseconds after each ramp. The same move in 100 us held at 10 mA. At 0.1 mA it still failed at ss_cold and ff_hot.

The only EN-first case of the startup bench has a 0.1 us ramp, and no bench steps VIN.

## Cause

The enable that ldo_start decodes on VIN follows VIN from a few hundred millivolts, so it is released well before a slow ramp ends. The loop then starts while VIN is still rising, and VOUT is left in the light-load state that follows the release (DR-14, DR-22). On a move of VIN the slow path slews while Y follows VIN.

## Fix

None in the circuit. The README and the datasheet require EN to be held low until VIN is up and VIN to be steady, and they state the failing cases. No row of the specification bounds a line transient. The PSRR row is small-signal at 10 mA.
