# Follower shunt device out of saturation at 10 mA

## Failure

At 10 mA, tt, the follower's loop gain was -23 dB at every frequency and its shunt gate NF sat at 0.05 to 0.07 V (fvf bench, schematic).

## Cause

The shunt device MF2 (1u by 1u) had to carry the follower's sink of 2 uA plus the full sense current (21 uA at 10 mA), so NF fell to ground and the sinks went into triode.

## Fix

MF2 is 2u by 1u and the follower's sink tracks half the sense current. At 10 mA NF is 0.32 V and the follower's loop has 77 degrees at 2.1 MHz (fvf bench, tt, schematic).
