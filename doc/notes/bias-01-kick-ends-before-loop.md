# Start-up kick released before the bias loop had started

## Failure

In one version of ldo_bias the start-up device pulled PB down through an NMOS, and ARM was charged by MP_DONE, a copy of MP_REF. On the 100 us VIN ramp of the bias testbench the bias never started at tt and ss_cold (schematic): the mirror current on NB stayed at 7e-5 uA at tt and 3e-7 uA at ss_cold. The fast ramp still started, but took 3.5 us at tt and 10 us at ss_cold.

## Cause

MP_DONE sees the gate voltage that the kick itself forces on PB, so ARM was charged whether or not the loop carried current. On a slow ramp the kick can therefore end while VIN is still too low for the loop to hold itself.

## Fix

The kick now drives NB (MP_KICK from VIN) and the release is sensed on PB. PB only falls once MN_DEG carries current, so ARM rises only when the loop itself runs. With MP_KICK at w=1u l=1u and MP_DONE equal to MP_REF, the bias testbench gives startup_us of 0.80 us at tt, 1.21 us at ss_cold and 0.51 us at ff_hot on the 0.1 us ramp (schematic). A smaller C_ARM (5u by 5u) slowed the fast-ramp start to 1.14 us at tt and 2.09 us at ss_cold, because the ramp couples ARM up and ends the kick early, so C_ARM stays at 7u by 7u.
