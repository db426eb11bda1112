# Phases of the 0.1 to 10 mA load step

The load step at tt and VIN 1.5 V passes through three phases. The times and levels are read from loadstep_waves.txt of the loadstep run at tt in the CI run of commit 7e26b2c (schematic), counted from the start of the 100 ns ramp.

| Phase | Time | What holds VOUT | V(VOUT) | V(Y) | V(X) |
|---|---|---|---|---|---|
| 1. Droop | 0 to 18 ns | the droop path pulls Y down; the follower lets F fall only at its sink current, so C_C releases X | falls to 1.088 V | 0.944 to 0.757 V | 0.833 to 0.775 V |
| 2. Shelf | 18 ns to about 5 us | the droop pull-down and the detector current (up to 19.5 uA) hold Y near 0.55 V; X is dragged to 0.52 V and climbs at the tail current | 1.12 to 1.15 V, with one rebound to 1.29 V at 30 ns | 0.54 to 0.56 V | 0.52 to 0.87 V |
| 3. Hand-over | about 5 to 10 us | stage 2 takes the hold as X reaches its heavy-load level | back to 1.195 V | 0.541 V | 0.931 V |

The undershoot row reads the minimum of phase 1 (115.0 mV in that run). The shelf of phase 2 lies 50 to 80 mV under the light-load level of 1.203 V, which is why the 80 mV stretch goal is missed at ff_hot.
