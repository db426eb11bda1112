# Model undershoot against the transistors: attempts

The model_undershoot_agreement row compares the model's undershoot on the 0.1 to 10 mA step at VIN 1.5 V with the transistor load step of the same model_step run, and allows 15%. The transistor figure at tt is 115.3 mV (schematic with the core extracted). All figures below are from `signoff sim signoff/devcoreldo.toml model_step --corner tt` runs of this session.

## Attempt 1: first cut

The model took the pass current from a DC sweep of ldo_pass, the droop path's pull and push from the settled value 40 ns after a step of VS, the gate capacitance of the pass device alone as Y's load, and one slew limit on the whole rate of Y.

Result: 94.5 mV against 115.3 mV, 18.0% apart. The release overshoot was 560 mV against 311 mV, because the pass current did not reverse once VOUT rose above VIN.

## Attempt 2: gate node and pass device

Y's capacitance now counts every block on Y (stage 2 with the follower's input, the droop path, the pass gate), the pass current falls in triode and reverses above VIN, and stage 2's slew limit acts on its own path only, not on the droop path's pull.

Result: 95.9 mV, 16.8% apart. The overshoot was 292 mV against 311 mV. Y still fell about 35 mV further than on transistors 15 ns into the edge.

## Attempt 3: response time of the pull

A 100 mV step of VS shows that the pull current reaches 63% of its settled value about 3 ns after the edge. The model had applied the settled value at once. The pull now follows its table through a first-order lag with that time, measured from the same block run. A first measurement of the time read C_follow's displacement current during the edge, which flows through the same bench source, and gave a negative time; the crossing is now searched after the edge.

Result: 117.7 mV against 115.3 mV at tt (2.1% apart) and 135.9 mV against 129.1 mV at ff_hot (5.2%), with the pull's time measured at 3.3 ns at tt.

## After the attempts: drain conductance of the pass device

The model's pass current then took its slope against VSD from tanh(VSD / VDSAT) with VDSAT = 2 I / gm, on top of the slope that the second DC sweep measures. At 10 mA that counted the drain conductance twice, and the model's own loop crossed at 0.8 MHz against the transistors' 41 MHz. With the knee of the tanh at 4 UT, the measured slope alone sets gds at the sweep's VSD. The rows after this change, from model_step runs of all three corners: 3.4% at tt (119.1 against 115.3 mV), 2.8% at ss_cold (111.7 against 114.9 mV) and 7.9% at ff_hot (139.3 against 129.1 mV). The model's loop crosses at 1.6 to 2.0 MHz at 0.1 mA and 35 to 39 MHz at 10 mA, against 1.9 to 3.3 MHz and 38 to 41 MHz in the transistor loop tables of the run of commit 2adf145.

## After the attempts: the tail's boost and the model's settling

The boost of stage 1's tail had been the plan's 20 uA. A block run of ldo_assist with FB 0.3 V under VR measures 1.0 uA at tt and 0.76 uA at ss_cold, and the model now takes that. With it the model had not settled 50 us after EN at ss_cold (VOUT 1.1967 V and still rising), because it has none of the circuit's start-up aids, and its undershoot read 147.9 mV against 114.9 mV (28.7%). The model's testbench now steps 150 us after EN, at a fixed step of 0.1 ns. Run on the same block figures, the model then gives 119.2 mV at tt, 111.5 mV at ss_cold and 139.5 mV at ff_hot.

## What the model still leaves out

In the model_step runs of commit cc96d95 the model returns to 2% within 0.1 to 0.4 us after the step, while the transistors take 6.6 to 7.5 us, and within 4.3 to 7.0 us after the release, against 5.4 to 12 us. The model has no state for the ring after the step, the shelf below the final level, or the slow return after the release (DR-14, DR-15 of the design review), so its recovery is not a prediction of the circuit's.

The waves of the same runs show one more difference. Right after the undershoot, the model's VOUT rises to 1.372 V at tt, 1.329 V at ss_cold and 1.419 V at ff_hot, against 1.284, 1.256 and 1.317 V on transistors, and then returns to 1.2 V within a few hundred nanoseconds, where the transistors ring and sit 40 to 60 mV low for microseconds.
