# Small-signal runs on a fallen-back operating point

## Failure

In a whole sign-off run, every small-signal bench at ss_cold (loop, fvf, inner, tracking, psrr) found no operating point from its settled nodesets. ngspice then ramped the sources (its transient op) and went on. At 10 mA the loop bench reported no loop gain at all and a tail headroom of 0.061 V, and the psrr bench found VOUT out of regulation; at the other loads the figures looked plausible but came from whatever state the ramp left.

## Cause

The enable hold gated the droop path's push mirror into X with the decoded enable (a series switch under MXN, and in a trial a pull-up of its diode node). With either, the Newton search from the nodesets failed at -20 C through gmin and source stepping; with the push left ungated it converged at every load. The runner treated the fallen-back operating point as a good one, because its log held warnings and notes only.

## Fix

The push mirror is no longer gated. With it ungated the off-state peak at ff_hot moved from 0.118 to 0.120 V (startup bench, schematic), since the pull-down on Y stays gated and most of the peak comes through the 5 pF from VS to Y. The small-signal runner now fails a run whose log says that a transient op started, so that such a run gives no figure.
