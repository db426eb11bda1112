# d_cosim hangs without its .vvp and cannot run twice

## Failure

With the compiled wrapper missing, vvp printed "Unable to open input file", d_cosim warned of mismatched input and output counts (10/0 and 7/0), and a 2 us transient was still running when a 60 s time-out ended it.

After reset, a second tran in the same ngspice session printed "This VVP simulation has already run and can not be reused", and the logic's outputs stayed low for the whole run. With alterparam before the reset, the second tran hung.

## Cause

libvvp runs one simulation for each process, and the ivlng shim does not end the SPICE run when vvp stops.

## Fix

The wrapper must be built (make target logic) before any deck that holds ldo_trim_digital, and a command bench should check that the file exists before it starts ngspice. A trim bench that needs several transients must start one ngspice process for each of them instead of using reset or alterparam.
