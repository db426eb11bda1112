# VOUT out of regulation with EN high through a VIN ramp, and on moves of VIN

## Failure

Scratch runs of commit 41f542e: decks written outside the project from the startup bench's deck, with code 16 held, VIN from an ideal source, EN through 100 Ohm, 100 pF on VOUT, and the schematic with the core extracted. No bench of the project holds these cases, and they are not CI runs.

- EN high from the start, VIN ramped from 0 to the corner's VIN in 50 us, 12 kOhm, 400 us run. The decoded enable ENA crossed half its final value 25 to 29 us into the ramp, at a VIN of 0.83 to 0.91 V. At ff_hot VOUT followed VIN to 1.71 V. It never came into regulation: over the last 250 us it oscillated about 1.68 V by 140 to 150 mV peak to peak, at 7 MHz over the last 20 us. At tt (to 1.65 V) it peaked at 1.39 V, fell to 1.11 V and came within 2% 52 us after the ramp. At ss_cold (to 1.5 V) it peaked at 1.49 V and came within 2% 27 us after the ramp.
- VIN from 1.5 to 1.8 V in 10 us, held 30 us and back in 10 us, at 10 mA (120 Ohm), EN 75 us before the move. VOUT rose by up to 180 to 221 mV on the rise and fell by up to 63 to 260 mV on the fall. It stayed more than 18 mV from its level before the move for 41 us (ff_hot), 50 us (tt) and 55 us (ss_cold).
- The same move in 100 us at 10 mA: VOUT stayed within 8.3 mV.
- The same move in 100 us at 0.1 mA (12 kOhm): VOUT moved by up to 71 mV (tt), 97 mV (ss_cold) and 66 mV (ff_hot). It stayed more than 18 mV away for 211 to 224 us, almost the whole move.

The only EN-first case of the startup bench has a 0.1 us ramp, and no bench steps VIN.

## Cause

The enable that ldo_start decodes on VIN follows VIN from a few hundred millivolts, so it is released well before a slow ramp ends. The loop then starts while VIN is still rising. VOUT follows VIN above 1.2 V and, at ff_hot, is left in the light-load oscillation that follows the release (DR-14, DR-22). On a move of VIN, Y must follow VIN to hold the pass current. The slow path slews it there, so VOUT stays off its level until Y has caught up: for about the ramp's time at 10 mA on a 10 us move, and through the whole of a 100 us move at 0.1 mA, where stage 1's tail is smallest.

## Fix

None in the circuit. The README and the datasheet require EN to be held low until VIN is up and VIN to be steady, and they state the failing cases. No row of the specification bounds a line transient. The PSRR row is small-signal at 10 mA.
