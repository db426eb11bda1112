# Phases of the 0.1 to 10 mA load step

The load step at tt and VIN 1.5 V (loadstep bench, `signoff sim signoff/devcoreldo.toml loadstep --corner tt`, schematic) passes through three phases. The times are read from loadstep_waves.txt of that run, counted from the start of the 100 ns ramp.

| Phase | Time | What holds VOUT | V(VOUT) | V(Y) | V(X) |
|---|---|---|---|---|---|
| 1. Droop | 0 to 20 ns | the droop path pulls Y down; the follower lets F fall only at its sink current, so C_C releases X | falls to 1.068 V | 0.944 to 0.709 V | 0.842 to 0.770 V |
| 2. Shelf | 20 ns to about 2 us | the droop pull-down and the detector current (up to 21 uA) hold Y near 0.55 V; X has been dragged to 0.52 V and climbs at the tail current | 1.11 to 1.14 V, with one rebound to 1.27 V at 30 ns | 0.53 to 0.56 V | 0.52 to 0.78 V |
| 3. Hand-over | about 2 to 5 us | stage 2 takes the hold as X reaches its heavy-load level | back to 1.195 V | 0.541 V | 0.935 V |

The undershoot row reads the minimum of phase 1 (136.7 mV). The shelf of phase 2 lies 60 to 90 mV under the light-load level, which is why the 80 mV stretch goal is missed.
