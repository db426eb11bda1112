# Pass device stuck on at ff_hot and light load

## Failure

With the wider stage-1 pair the loop bench at ff_hot and 0.1 mA found no loop gain (gain_max_db -14.8). The settling transient ended with VOUT at 1.76 V (schematic).

## Cause

When FB is high, stage 1 pulls X down to its tail node, 0.54 V at ff_hot. Stage 2 (40u/0.45u) still sank 40 uA at that gate voltage, so Y could not rise and the pass device stayed on.

## Fix

Stage 2 and its pre-bias replica are 10u/1u. Their turn-off gate voltage is then above the tail node at ff_hot, and the loop bench gives 49 to 56 degrees at 0.1 and 0.3 mA there.
