# Regulation offset from the push into X

## Failure

When the push into X was mirrored from the pre-biased gate G, VOUT before the step sat at 1.230 V and 1.254 V instead of 1.200 V (loadstep bench, tt, schematic, two threshold ratios).

## Cause

G rests near 0.5 V, so the copy that feeds the push mirror carried some nanoamperes, and the mirror multiplied them into X. Stage 1 runs on a tail of about 0.1 uA at light load and cannot sink that, so the loop settled with FB above VREF.

## Fix

The push has its own detector device (MDETX), threshold sink (MTHRX) and gate (GX). GX rests at 0 V behind a sink in triode, so the push carries no current in regulation. Any later change that puts a standing current into X must be checked against the stage-1 tail at 0.1 mA.
