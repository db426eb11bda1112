# Settling before a trim decision: attempts

## Failure

The settle row (at most 0.5 mV of VOUT still to come between N_SETTLE and four
times N_SETTLE cycles after a code change) is missed by 11.3 mV at ss_cold in
the whole sign-off run of commit 60e9654, after bit 4 falls, and the first
strobe finds 10.1 mV still to come from the start-up. When the code falls,
VOUT must fall by about 88 mV. The droop path then sees VS below its own
4 us average and pulls the pass gate down, against the loop, until the
average has caught up.

## Attempts

Both attempts shortened the droop path's average (RAVG) and were run on a
copy of commit 60e9654 with the settle bench at ss_cold and the load-step
bench at ff_hot, VIN 1.5 V (schematic with the core extracted). Neither was
kept.

| attempt | RAVG, average | bit 4 down | bit 4 up | start-up | undershoot at ff_hot |
|---|---|---|---|---|---|
| present | 2 MOhm, 4 us | 11.3 mV | 0.49 mV | 10.1 mV | 129.1 mV |
| 1 | 0.5 MOhm, 1 us | 0.54 mV | 0.94 mV | 11.9 mV | 195.8 mV |
| 2 | 1 MOhm, 2 us | 18.9 mV | 1.11 mV | 11.7 mV | 147.3 mV |

The short average nearly removes the residue of a falling code step, but the step
undershoots by 196 mV, because the droop path lets go before stage 2 has
taken the load over. At 2 us the residue after bit 4 falls grew instead, so
the residue does not follow the average's time constant alone. The start-up
residue does not depend on the average at all; it is the slow start-up of
the start-up notes. Both faults need the loop without the droop path (DR-14,
DR-21), which waits on finding T-1.
