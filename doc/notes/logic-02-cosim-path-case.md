# ngspice lowercases the d_cosim simulation path

## Failure

A sim_args entry of /tmp/CaseTest/ldo_trim_cosim.vvp reached Icarus as /tmp/casetest/ldo_trim_cosim.vvp, and vvp could not open it. Double quotes, single quotes and spaces inside the brackets gave the same result.

## Cause

ngspice lowercases the netlist, and the strings of a model line are no exception. It also expands environment variables in .include paths but not in model strings.

## Fix

The subcircuit names the compiled wrapper as $ROOT/build/logic/ldo_trim_cosim.vvp, which sign-off replaces with the project root. The project root must therefore be a lower-case path. For a plain ngspice run the subcircuit is copied with $ROOT replaced, as the header of the co-simulation check deck shows.
