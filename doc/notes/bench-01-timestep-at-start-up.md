# Transient stopped during the regulator's start-up

## Failure

The first runs of the iq, startup and psrr testbenches at tt (schematic) stopped with "Timestep too small ... trouble with node vddl" about 3.5 us after EN, while the start-up assist pulls Y down and VOUT rises. A run of the load-step testbench with 1 mA of load stopped the same way 4.5 us after EN.

## Cause

The failure depends on the step limit and not on any one circuit change. With the ring check's start-up it failed at a step limit of 5 ns and passed at 2, 10 and 20 ns, while the iq testbench failed at 20 ns and passed at 5 ns. Stiffening VDDL only moved the reported node to VREF. Removing the comparator let one failing run pass, which does not single it out, because a change of step limit did the same. VOUT had risen from 0.32 V to 1.46 V in the 160 ns before the failure.

## Fix

Each transient testbench sets `.option trtol=1` (the ngspice default is 7), so that the step stays short through the event. With it the ring-check start-up ran at step limits of 5, 10 and 20 ns, the iq and startup cases at 20 ns, and the psrr case at 5 and 10 ns. Backward Euler (`maxord=1`) also ran, but it is not used because its numerical damping would hide ringing in the load-step and ring figures. The testbenches also carry the 1 pF decoupling on VDDL that the other testbenches use.
