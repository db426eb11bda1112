# Operating point of the small-signal benches

## Failure

Every AC bench of the whole regulator failed its operating point: gmin stepping, source stepping and ngspice's transient fallback all ended in "timestep too small", with every node voltage NaN.

## Cause

Three things were found. The rppd model's thermal node is floating when self-heating is off, which makes the matrix singular; a bench load that pulled VOUT below ground forward-biased the rppd bodies of the divider and the model returned NaN; and the regulator's latches and start-up loops give ngspice's own searches several wrong places to land.

## Fix

All runs use rshunt=1e12 and gmin=1e-10, and the bench loads fade out smoothly at 0 V. The small-signal benches run through benches/acrun.py: a start-up transient first, then the deck with every node voltage of its end as a .nodeset, so that the operating point is the regulating one.
