# Relaxation oscillation of the current drive onto the pass gate

## Failure

With the detector on VS and a current pull-down on Y, VOUT still rang between 0.80 V and 1.38 V at 40 to 90 ns period for the first 300 ns of the step, and the undershoot was 388 to 397 mV (loadstep bench, tt, schematic).

## Cause

Once stage 1 has dragged X down through C_C, stage 2 is off and Y is a pure integrator of the pull-down current. VOUT integrates the pass current into 100 pF, so the droop loop had two integrators and no zero. The pull-down overshot Y, nothing pulled it back up faster than the 50 uA of the stage-2 loads, and the path fired again on each fall.

## Fix

A 5 pF cap_cmim from VS to Y (CFOLLOW) adds a proportional term to the integral one, which puts a zero below the crossover of the droop loop. The ringing is gone and the path holds VOUT on a flat shelf until stage 2 takes over.
