# Transient stopped at logic edges on VDDL

## Failure

In a whole sign-off run (schematic), 2 of 30 comparator samples at tt stopped with "Timestep too small ... trouble with node vddl" during a strobe, and the steps testbench at ff_hot stopped the same way at 262 us, on the rising edge of CODE0 into code 29.

## Cause

VDDL is fed through 2 Ohm, and with 1 pF of decoupling its time constant is 2 ps. Each logic edge draws a current spike from that node, and the step control could not resolve it.

## Fix

Every testbench decouples VDDL with 10 pF (cap_cmim, 82 um square), as a logic supply pin would be. The failing comparator sample then ran and gave an offset of -0.94 mV.

The steps testbench still stopped at ff_hot with 10 pF. Its code sources switch with 10 ns edges instead of 1 ns, which is far inside the 8 us that each code is held, and it then ran through all 32 codes (1.1194 to 1.2908 V).

In the next whole run 4 of 30 comparator samples still stopped at a strobe with 10 pF. The comparator testbench now sets `.option trtol=1`, as the regulator testbenches do, and the four failing samples then ran, with offsets of -1.02, -1.65, -0.25 and 1.09 mV.
