# Operating point of the model_trim session

## Failure

The first session of the model_trim bench found no operating point for the amplifier loop. Dynamic and true gmin stepping and source stepping failed, and ngspice's transient op either stopped with "timestep too small" or ended with VOUT at 1.17 V and FB 30 mV under VR, which is a point on a ramp and not a solution. The nodesets then covered the bias, the core's outer nodes, VOUT and FB, and the rppd models of the divider warned of voltages above their vmax during the search.

## Cause

The search needs a guess for the nodes inside the tap mux (L0_0 to L3_1). Each of them reaches a tap through a switch that is on, and all but the four on the selected path reach FB only through switches that are off. With every node of a settled transient of the same circuit as a nodeset, the operating point converged in 0.4 s. Leaving out the tap mux's inner nodes alone brought the failure back, while leaving out the taps, the core's inner nodes, the bias's inner nodes or the floating net of the extracted core did not.

## Fix

The session sets a nodeset on every inner node of the tap mux at the voltage of the tap that the code joins it to, estimated from the drawn lengths of the divider's resistors. The bench load fades out as VOUT approaches 0 V, as in the other benches. The session fails when a log shows a failed or transient operating point, and when VOUT lies outside 1.1 to 1.3 V.

## Later failure: FB off its tap

The first 200-seed run of the model_trim bench (commit 5f2d8ff, `make model-histogram`) lost 4 seeds to the session's own check that VOUT times the ratio of code 16 equals VR plus the amplifier offset within 20 uV. In those seeds FB sat 30 to 43 uV off the tap that the code selects, which the leakage of the tap mux's switches explains; the amplifier offset is read at FB. The check now allows 100 uV. A swapped sign of a typical offset (0.3 mV or more) still breaks it.
