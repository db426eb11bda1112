# Revised loop structure: attempts on the 100 ns load step

## Failure

The revised structure (class-AB stage 2 with its pull-up gate driven from X through 1 pF and a 1 MOhm quasi-floating bias, class-AB follower with its sink gate driven the same way from NFD, C_C of 5 pF and later 2 pF, a new leaf with a two-sided common-gate detector on C_T and a two-sided supply feed-forward on C_ps mirrored into X through C_K, no droop path, no tail boost, no soft start) undershoots by 250 to 520 mV on the 0.1 to 10 mA step with 100 ns edges, against the specification's 150 mV. The present circuit meets that row (115 to 128 mV) only through its droop path, which the design review excludes (DR-14, DR-15). The revised structure is therefore not merged; its cells stay on a local branch.

Every figure below comes from a development copy of the loadstep deck (step at 30 us, release at 38 us, tt, VIN 1.5 V, schematic) or from `signoff sim ... loop --corner tt` on that branch. None of them comes from a CI run.

## Why a linear path falls short

From 0.1 to 10 mA the pass gate must fall about 0.4 V: an operating-point run of the pass device at tt, VIN 1.5 V and 0.3 V of dropout gives 0.26 mA at Y = 0.9 V and 12.1 mA at Y = 0.5 V, with gm = 54.8 mS, gds = 8.29 mS and a gate capacitance of 3.6 pF at the upper end. Within the 100 ns edge stage 1 moves Y by only its tail current times 100 ns over C_C (40 mV at 2 uA and 5 pF), so a fast path must move Y by about 0.4 V while VOUT is at most 150 mV low: a gain from VS to Y of about 2.7 over the edge. The same figure follows from the output impedance. Holding 10 mA within 150 mV at the edge's frequencies needs 15 Ohm, where 100 pF alone is 320 Ohm at 5 MHz, so the loop gain there must be about 20 and the loop would cross near 100 MHz. Both are hand estimates.

At 10 mA, a linear path of gain 2.7 from VS to Y, times gm/gds of 6.6, crosses unity near gm times 2.7 over 2 pi C_L, about 240 MHz (hand estimate), far above every pole of a detector, a mirror or the inner loop at microampere currents. A passive capacitor from VS to Y has no such pole but gives less than 1, because the pass gate's own 3.6 pF divides it.

An integrating path fares better on bandwidth. With the pass current driven by a proportional gain K and an integral gain K_I from the error, a load ramp of slope S = 0.1 mA/ns leaves a steady error of S/K_I, so 150 mV needs K_I of about 6.7e5 A/(V s), and damping at 0.7 needs K near 12 mS: a natural frequency near 13 MHz and a crossover near 18 MHz, not 100 MHz (hand estimate). K_I, however, means that Y moves at 2 to 4 mV/ns while the error is about 110 mV, so the current into X must be C_C times that, 4 to 8 uA at 2 pF and 10 to 20 uA at 5 pF, from the start of the edge at 0.1 mA. There the zero-load margin caps stage 1's tail near 0.1 uA (tens of nanoamperes fixed and the sense part), and a weak-inversion pair that grows with the error gives about exp(0.1 V / (1.4 x 26 mV)), some 16 to 20 times its tail: 2 uA. The detector cannot make up the rest, because its current stops when VS stops falling, while the load is still ramping. The same holds for any current that follows the slope of VS, wherever it enters: a tail boost driven by a slope sensor on VS delivers a charge in proportion to the change of VS, as the detector does, and adds no integral action. Both figures are hand estimates.

## Attempts

| attempt | change | undershoot | release overshoot | loop phase margin at 0 / 0.1 / 1 / 10 mA |
|---|---|---|---|---|
| 1 | detector k C_T 0.5 pF (the plan's k C_T/C_C of 0.1), C_C 5 pF, no capacitor from VS to Y | VOUT fell to 0.06 V | VOUT to VIN for more than 10 us | not run |
| 2 | 5 pF from VS to Y, k C_T 2.5 pF | 517 mV | VOUT to VIN | not run |
| 3 | 20 pF from VS to Y, k C_T 5 pF | 323 mV (from 1.09 V, start-up not settled) | VOUT to VIN | not run |
| 4 | C_C 2 pF, k C_T 5 pF, 4 pF from VS to Y, stage-1 tail 0.5 uA plus 1/12 of the sense current | 257 mV, with a ring near 20 MHz during the edge | 160 mV, back within 2 us | 66 / 52 / 19 / 77 deg |
| 5 | as 4, with 1 pF on each detector mirror diode and 8 pF from VS to Y | 304 mV | 203 mV | 54 / 33 / 68 / 14 deg |
| 6 | as 4 without the capacitor from VS to Y, stage-1 tail 1 uA plus 1/3 of the sense current, pair 40u/2u | 1137 mV, VOUT oscillates at 10 mA | 529 mV | 60 / 12 / -50 / -33 deg |
| 7 | as 6 with k C_T 2 pF, stage 2 biased with four times the sense current, the follower's sink and the detector with one and one half times it, and a stage-1 mirror of 16u/2u | 393 mV | 141 mV | 26 / 55 / 22 / 27 deg |

In attempts 1 to 3 the light-load tail (25 nA plus 1/12 of the sense current) could not return the charge C_C times dY to X after the release, so VOUT stayed near VIN for microseconds, as DR-25 predicts. Attempt 4 fixed that with a 0.5 uA fixed tail, which a detector of 5 pF allows: the slow-path zero beta Gm1 / (2 pi k C_T) then stays far under the crossover. Its loop gain, however, has a notch near 25 MHz at every load, where the detector path through X lags by about 180 degrees and cancels the capacitor from VS to Y. At 1 mA the crossover falls on that notch. Attempt 5 moved the notch and lost the margin at 10 mA instead.

Attempts 6 and 7 let stage 1 carry Y through the edge instead: with a tail of 1/3 of the sense current (7 uA at 10 mA) and C_C of 2 pF it slews Y at 3.5 V/us once the error passes about 100 mV. The same tail puts the slow path's crossover near 40 MHz at 10 mA and near 18 MHz at 1 mA, where the inner loop, the detector and its mirrors, at these currents in sg13_hv devices, leave 20 to 30 degrees. In attempt 6 the 4u/4u stage-1 mirror could not carry the larger tail and drove the pair into triode at 10 mA.

Attempt 4 also showed a start-up fault that the present circuit does not have: the 0.5 pF from NFD onto the follower's sink gate, biased from NB through 1 MOhm, pulled the bias node NB down at enable, and the constant-gm bias fell back to its zero-current state once its kick had ended. The sink gate was given a diode of its own.

## Status

After seven attempts the undershoot stays above the specification's 150 mV with every linear and bounded path tried here, and the estimate above puts the needed loop bandwidth out of reach at 10 mA. The present circuit, with its droop path, stays on main, so the faults of DR-14, DR-15 and DR-22 stay open and are listed. The bound comes from the edge and the rail capacitance, which the circuit cannot change. Meeting the row within it needs either a fast path whose extra gain exists only while VS moves and is shown stable in that state, which the design review's rules exclude as they stand, or internal poles near 100 MHz at every load, which these devices reach only at currents far above the quiescent budget. That choice is left open in the pending list.
