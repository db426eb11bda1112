# Overshoot to VIN when X is released after enable

## Failure

When the enable hold released X, X jumped by several hundred millivolts within tens of nanoseconds, stage 2 pulled Y to ground and VOUT went to VIN before the loop recovered (loop bench settling transient, tt, 0.1 mA, schematic).

## Cause

With Y at VIN the follower's output F is pinned at VIN, so C_C cannot hold X, and the mirror current stored during the hold dumps into the 0.5 pF of X.

## Fix

During the hold X is held at a pre-bias from a replica of M5 at 2 uA (MXPB) instead of at VSS, and the start-up injection into X is 1.5 uA, under the follower's sink, so that C_C stays engaged. The start-up overshoot is still open; see the start-up rows in the pending list.
