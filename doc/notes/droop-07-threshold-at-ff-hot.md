# Undershoot over the limit at ff_hot

## Failure

With the droop path merged into the whole regulator, the undershoot was 136.7 mV at tt and 130.3 mV at ss_cold but 157.7 mV at ff_hot (loadstep bench, VIN 1.5 V, schematic).

## Cause

The pull-down opens at n UT ln 3 of droop, which grows with temperature to about 46 mV at 100 C, so the pass gate starts to move later in the ramp. A wider pull-down (60 instead of 40 times its gate device) gave only 156.1 mV, and a larger capacitor from VS to Y made it worse (160.0 mV).

## Fix

The threshold sink is twice the detector current instead of three times, so the path opens at n UT ln 2, 20 to 30 mV over the corners. In copies of the deck the undershoot became 128.1 mV at ff_hot and 114.2 mV at ss_cold, and the ring check at ss_cold fell from 0.20 to 0.022 because the path now helps on the 0.1 mA step as well.
