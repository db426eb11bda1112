# Droop path slows the recovery from the start-up overshoot

## Failure

With the droop path released 6 us after enable, the start-up with EN first and a 120 Ohm load settled in 20.01 us against 19.92 us without the cell, just over the specification's 20 us, and its peak rose from 25.6% to 29.0% (startup bench, tt, schematic).

## Cause

The start-up overshoot is not yet fixed in ldo_core, so VOUT falls back by several hundred millivolts after it. The detector compares VS with a 4 us average, takes that fall for a load-step droop, and pulls the pass gate down, which holds VOUT up while the loop tries to bring it back.

## Fix

The hold timer of the cell now charges CHOLD with 60 nA instead of 0.25 uA, so the path stays off for about 25 us after enable, past the overshoot and its recovery. The same case then settles in 19.95 us with a peak of 28.8%. Load steps inside that time get no help from the cell.
