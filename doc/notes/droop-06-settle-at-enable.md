# Settling transient of the loop bench stops at enable (open)

## Failure

With ldo_droop in place, the settling transient of the loop bench at ff_hot and 1 mA stopped with "Timestep too small ... trouble with node vddl" at 2.001 us, right after the EN edge, so the phase margin at that load was not measured (loop bench, ff_hot, schematic). The same run without the cell settles and gives 99.4 deg. The other four loads at ff_hot ran.

## Cause

Not established. It resembles the time-step failures at start-up in the testbench notes, which depended on the step limit rather than on one circuit change. The cell adds the gate of MHOLDR to ENHB and its hold timer switches at that edge.

## Fix

None yet. The case must be rerun after any change to the hold timer, and the settling options of the loop bench are the next thing to try.
