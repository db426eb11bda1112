# devcoreldo

devcoreldo is a capless low-dropout regulator hard macro for a processor or
accelerator core rail on IHP SG13G2. It delivers a trimmed 1.2 V at 0.1 to
10 mA from a 1.5 to 1.8 V supply over -20 to 100 C, with the 100 pF of on-chip
rail capacitance as its only output capacitor. Every device is sg13_hv.

The error amplifier is a near-weak-inversion NMOS pair with a PMOS mirror,
followed by an NMOS common-source stage that drives the gate of a 2.4 mm PMOS
pass device. Its compensation is a voltage buffer: a PMOS flipped voltage
follower senses the gate drive Y through a level shift and drives the
compensation capacitor C_C into the first-stage output X, so that C_C splits
the poles without a feed-forward path. A common-gate detector on C_T feeds the
slope of VOUT into X as a fast path, and a second common-gate device on C_ps
feeds VIN forward so that Y follows the supply. Both reach X through their own
mirror and a coupling capacitor, so no standing current enters the first stage.
A 1:480 sense copy of the pass device adds load-proportional bias to the
detector, the follower, stage 2 and the tail of stage 1.

The amplifier's two stages, the follower with its level shift and C_C form the
drawn core, ldo_core, whose extraction every bench of the regulator simulates.
The detector and the feed-forward are the leaf ldo_fast, and the soft start,
start-up assist, tail boosts and enable holds are the leaf ldo_assist. Both stay
schematic.

A separate droop path (ldo_droop) compares VS with its own average over about
4 us. When VS falls some 20 to 30 mV below that average on a load step, it pulls the
pass gate down and pushes current into X until stage 2 has taken the load over.
In regulation its detector carries about 4 uA and its pull-down about 1 uA, and
its 5 pF from VS to Y takes part in the loops (design values of the cell).

While EN is low, ldo_start holds the pass gate at VIN. It decodes the enable
again on VIN and releases the hold only when the level shifter's outputs are
both driven (ENH high and ENHB low), so that a shifter whose VDDL is absent
reads as disabled. EN must be held low until VIN is up. The droop path's
pull-down and push wait for the same decoded enable, and VOUT is discharged to
VSS while it is low. After enable, X is held for about 2 us
while the bias settles, and the amplifier's reference then ramps from 0 V to
VREF through an RC of 2.5 us. The stage-1 tail gains 1 uA while FB is more than
125 mV low or about 47 mV high (thresholds set by the W/L ratios of two
weak-inversion pairs, not measured), so that the slow path slews faster outside
that window.

A 5-bit successive-approximation search, written in SystemVerilog, trims VOUT
once after enable against TRIM_REF with a StrongARM comparator and holds its
code until reset. An override pin applies a tester code instead.

The datasheet (doc/datasheet.md) is written for a user who integrates the
macro. It gives the ports, the operating conditions, every row with its worst
figure, view and bench, the trim sequence, and the plots of start-up, load
step, supply rejection, loop gain and trim.

## 1. Block diagram

```
 VIN ──┬────────────────┬──────────────────────────────────┬──────────────────┐
    ldo_bias        ldo_core (drawn)                   ldo_pass         ldo_comparator
 EN ─[ldo_levelup]─► constant-gm   stage 1 ─► X ─► stage 2 ─► Y ─► M_pass ─► VOUT ── 100 pF
                   bias          ▲   ▲     ▲                  │       │ 1:480
                                 │   │  C_C ◄─ F ◄─ follower ◄┘       └─► SENSE ─► tracking bias
  ldo_assist: VREF ─RC─► VR  FB  C_K ◄─ Z2 ◄─ mirror ◄─ detector (C_T from VS)    ldo_fast
                                 │                         ◄─ feed-forward (C_ps from VIN)
                          ldo_droop: VS against its average ─► pull-down on Y, push into X
 ldo_start: enable decoded on VIN ─► hold of Y at VIN, VOUT discharge, enable of the droop path
    ldo_tapmux ◄── ldo_divider (rppd, 32 taps) ◄── VS (output sense)
        ▲ code via 5 x ldo_levelup ◄── ldo_trim (SystemVerilog) ◄── CLK, RST_N, OVR, OVR_CODE
 TRIM_REF ──► RC ──► ldo_comparator (StrongARM on VIN) ◄── RC ◄── VOUT
```

## 2. Results

The table below gives, for every row, the worst figure over the corners and
loads at which the row is held. Every figure comes from the whole sign-off run
of CI on 2026-12-26 (`.ci/run` on a clean clone of commit cc8605e with an
empty HOME, which ran `signoff run signoff/devcoreldo.toml` in 3100 s on 8
cores, 2078 s of rows and 1022 s of planted faults; the whole of `.ci/run` took
about 55 min). That is well over the 30 minutes that CI aims at: the 200 seeds of
model_trim and the planted divider fault, which reruns those 200 seeds at a
lower parallelism, add about 20 minutes. In that run every bench simulated
the drawn core ldo_core from its extraction and every other block from its
schematic; signoff's own tables label such a run "schematic", since not every
block is drawn. Rows marked model come from the real-number model on block
figures of the same run. The corners are tt (VIN 1.65 V, 27 C), ss_cold (VIN
1.5 V, -20 C) and ff_hot (VIN 1.8 V, 100 C), each with the VIN that the row
names. The verdict of that run was SIGNOFF OPEN: everything that failed
stands in `signoff/pending`. Every transistor figure equals that of the
earlier runs of commits 60e9654, 2adf145, d6a1774 and b9a38de. The datasheet (doc/datasheet.md)
gives the same rows with their views and benches.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| VOUT after trim, tt | 1.182 to 1.218 V | 1.1942 V | tt, 1 mA, VIN 1.5 V | met |
| VOUT after trim | 1.182 to 1.218 V | 1.1933 V | ss_cold, 1 mA, VIN 1.5 V | met |
| Smallest trim step | at least 4 mV | 4.79 mV | ss_cold, 1 mA | met |
| Largest trim step | at most 7 mV | 6.34 mV | ff_hot, 1 mA | met |
| Trim reversals | 0 | 0 | every corner | met |
| Undershoot, 0.1 to 10 mA in 100 ns | at most 150 mV | 129.1 mV | ff_hot, VIN 1.5 V | met |
| Phase margin, 0.1 to 10 mA | at least 45 deg | 71.7 deg | ff_hot, 1 mA | met |
| Follower phase margin | at least 45 deg | 95.4 deg | tt, 0.1 mA | met |
| PSRR at 100 kHz, 10 mA | at least 20 dB | 7.2 dB | ff_hot, VIN 1.5 V | missed |
| Quiescent current | at most 120 uA | 60.4 uA | tt | met |
| Start-up to 2% | at most 20 us | 31.7 us | tt, 12 kOhm | missed |
| Bias start-up | at most 5 us | 1.21 us | ss_cold, 0.1 us ramp | met |
| Comparator offset sigma, 30 seeds | at most 2.5 mV | 1.11 mV | tt | met |
| Unknown outputs after reset | 0 | 0 | Icarus | met |
| Model: VOUT after trim, mean and 3 sigma of 200 seeds | -18 to 18 mV | -9.26 to 3.25 mV | tt, 1 mA, VIN 1.5 V | met |
| Model: VOUT at code 16, mean and 3 sigma of 200 seeds (stretch) | reported | -5.50 to 5.32 mV | tt, 1 mA, VIN 1.5 V | reported |
| Model undershoot against the transistors | at most 15% | 8.1% | ff_hot, VIN 1.5 V | met |
| Failed checks of the logic bench around the model | 0 | 0 | Icarus | met |
| Route violations of the trim logic | 0 | 0 | OpenROAD flow | met |
| Setup and hold slack, slow corner, 5% derate | at least 0 ns | 598.43 and 0.305 ns | slow Liberty | met |
| Setup and hold slack, fast corner, 5% derate | at least 0 ns | 599.22 and 0.097 ns | fast Liberty | met |
| LU.b distance to a substrate tie | at most 20 um | 11.34 um | drawn core | met |
| Spacings beside wide metal under the rule | 0 | 0 | drawn core | met |
| Phase margin at zero load (project) | at least 45 deg | 63.1 deg | ss_cold | met |
| Phase margin, biases forced to an edge's peaks (project) | at least 45 deg | 55.7 deg | ff_hot, 0.1 mA | met |
| Inner-loop phase margin (project) | at least 45 deg | 56.2 deg | ff_hot, 0.1 mA | met |
| Tracking-loop phase margin (project) | at least 45 deg | no crossover | every corner | met |
| Stage-1 tail headroom at 10 mA (project) | at least 0.15 V | 0.165 V | ss_cold | met |
| Settling before a trim decision (project) | at most 0.5 mV | 11.3 mV | ss_cold, bit 4 down | missed |
| Start-up peak (project) | at most 5% | 23.8% | ss_cold, 12 kOhm | missed |
| Start-up to 2% at zero load (project) | at most 20 us | 36.8 us; not in regulation at tt and ff_hot with EN first | ss_cold | missed |
| Start-up peak at zero load (project) | at most 5% | 28.5%; no figure at tt and ff_hot | ss_cold | missed |
| VOUT while EN is low (project) | at most 0.1 V | 0.070 V | ff_hot, VDDL absent | met |
| Ring ratio, 1 to 1.1 mA (project) | at most 0.3 | 0.025 | ss_cold | met |
| Release overshoot (project) | at most 120 mV | 613.0 mV | ss_cold, VIN 1.8 V | missed |
| Recovery to 2% after each edge (project) | at most 5 us | 12 us (whole hold) | ss_cold, VIN 1.5 V, and ff_hot, VIN 1.8 V; no figure in the three runs whose early step finds VOUT out of regulation | missed |
| Step 15 us after enable (project) | at most 150 mV | 1154.8 mV | tt, VIN 1.5 V; not in regulation at ff_hot, VIN 1.5 V | missed |
| Ripple in the last 5 us of each hold (project) | at most 5 mV | 244.3 mV | tt, VIN 1.8 V | missed |
| Comparator kick shift (project) | at most 0.5 mV | 0.02 mV | every corner | met |
| VOUT at mid code, mean and 3 sigma of 30 seeds (project) | 1.12 to 1.28 V | 1.1918 to 1.2022 V | tt, 10 mA | met |
| Model: seeds whose search ends at code 0 or 31 (project) | 0 | 0 of 200 | tt, 1 mA, VIN 1.5 V | met |

The drawn core passes its own configuration, `signoff/ldo_core.toml`, with
SIGNOFF PASS in the same CI run: zero DRC errors, an LVS match, 520 fF of
extracted wiring on 29338 um2 (184.2 by 159.3 um), and a follower phase margin
on the core alone of 65.8 deg at worst (tt, 0.1 mA, extracted). Its picture is
doc/core_layout.png. All four planted faults were caught: the bias's arm
capacitor left out (by bias_startup), the tie strips of the core's NMOS group
left out (by rule_lu_b), the settle count of the trim search one short (by
logic_bench, 434 failures), and one resistor of the divider's tap string drawn
ten times too long (by the model's trim row, -29.9 to -19.3 mV over 200
seeds).

The stretch rows are reported and not bound:
undershoot 129.1 mV against 80 mV, PSRR 15.9 dB at tt against 30 dB. Beside
the PSRR row the bench prints the loop gain at 100 kHz and Y/VIN with FB held
at AC ground. The table of loop crossovers (doc/loops.md) gives the crossover
and margin of the four loops at each corner and load, and now the slow-path
zero and the poles of the regulator loop at 0.1 and 10 mA from the poles
bench. In the present circuit the detector pole lies at 0.3 to 1.3 times the
crossover and the stage-1 mirror pole at 0.2 to 1.1 times it, far under the
architecture's targets of 8 and 15 times, while the measured margins are 71.7
deg or more; at 10 mA the crossover of about 40 MHz is set by the droop path's
5 pF from VS to Y, which the two-path loop model of the architecture does not
contain.

The waves of the load step and of the start-up at the three corners, drawn
from the same run, are doc/loadstep.png and doc/startup.png. The waves of all
four load edges at both VINs and of the start-up at zero load were also read
from the whole sign-off runs of commits b3d7e5e and b9a38de (the same figures
in every row) by a short script outside the project. They show faults that the rows read only
in part:

- After the step to 10 mA, VOUT rings for about 1 us at tt and ss_cold and
  through the whole 12 us hold at ff_hot (71 mV peak to peak at its end, VIN
  1.5 V), and sits 60 to 110 mV low (1.089 to 1.141 V) 1 to 5 us after the
  edge while stage 1 lifts X.
- After the release to 0.1 mA, VOUT sits at VIN for about 4 us and then never
  comes back into regulation for the rest of the run (36 us, through the hold
  at zero load and the step back to 0.1 mA). At VIN 1.8 V its mean over the
  last 5 us is 1.39 to 1.57 V, and at VIN 1.5 V it is 1.33 V at ss_cold.
- At zero load and after the step back to 0.1 mA, VOUT oscillates through
  every hold: 29 to 116 mV peak to peak at zero load and 50 to 244 mV after
  the step back, at every corner and both VINs. Y swings by up to 0.7 V. These
  are limit cycles of the droop path.
- Started at zero load, VOUT peaks at 1.63 V at tt and 1.50 V at ss_cold, and
  over the last 10 us of the run it still oscillates by 88 mV peak to peak at
  tt and 202 mV at ss_cold.

These are the faults of DR-14, DR-15, DR-22 and DR-26, which the droop path
and the start-up circuits cause; only the revised loop structure removes them.

## 3. Ports

The macro has the following ports. Logic levels are those of VDDL.

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.5 to 1.8 V | regulator input |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V | regulated rail, 0.1 to 10 mA |
| VDDL | supply | 1.2 V +-10% | logic and level-shifter supply |
| VREF | input | 1.1 V | reference, drives gates only |
| TRIM_REF | input | 1.2 V | trim target |
| EN | input | logic | enables bias, amplifier and pass device; reads low while VDDL is absent; hold low until VIN is up |
| RST_N | input | logic | clears the code to 16 and rearms the search; hold low until VIN is up |
| CLK | input | logic, 1 MHz | trim logic and comparator clock |
| OVR | input | logic | applies OVR_CODE and holds or abandons the search |
| OVR_CODE[4:0] | input | logic | tester code |
| TRIM_DONE | output | logic | the search has finished |
| TRIM_CODE[4:0] | output | logic | code applied to the tap mux |

## 4. Trim sequence

The search starts when EN and RST_N are high (each through two flip-flops on
CLK), OVR is low and the search is not done. The code sits at 16 for 24 cycles
while the regulator starts. Each bit from bit 4 down is then set, the loop
settles for 8 cycles, the comparator is strobed for one cycle, and the bit is
cleared when VOUT is above TRIM_REF. TRIM_DONE rises 77.5 us after EN at 1 MHz.
EN falling before TRIM_DONE abandons the search and restores code 16; after
TRIM_DONE the code is kept across EN toggles until RST_N.

## 5. Use

The sign-off command `signoff`, installed on the project's machines, is needed;
it judges every row of the specification (`signoff help`). Its last line is the
verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that
everything that failed is on the list of open items, `signoff/pending`.

Two commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make trim` | netlists the schematics, compiles the trim logic and runs the main job: the whole regulator with its trim search at the typical corner |
| `make test` | installs pytest and matplotlib if missing, then runs the measurement tests and the Icarus tests of the trim logic |

`make layout` draws the core into build/gds/ldo_core.gds with the kit's
PCells, from layout/ldo_core.py; the sign-off needs it. Its own configuration,
signoff/ldo_core.toml, checks DRC, LVS and extraction and holds the follower's
phase margin on the core alone.

The sign-off also runs the real-number model of the regulator
(model/devcoreldo_model.sv) in Icarus on block figures that its benches
simulate at each corner (model_step) and at each of 200 mismatch seeds
(model_trim), the logic bench of the trim search around that model
(tests/logic/bench.sh), and the trim logic through the PDK's stock OpenROAD
flow (flow/run.sh, which needs openroad, yosys and FLOW_HOME).

`make signoff` runs the whole sign-off, as CI does (`.ci/run`). `make plots`
then draws the plots of that run into doc/: the load-step and start-up waves
(VOUT, X, Y and F at each corner), the loop gain at 0.1 and 10 mA, VOUT
against trim code, and the model's trim histogram. `make datasheet` draws the
plots and fills the generated tables of doc/datasheet.md from the same run.
Another run folder is named with `RUN=`, and the commit that it ran with
`COMMIT=` (for example `make datasheet RUN=build/signoff/devcoreldo
COMMIT=abc1234`).

Two sweeps of the model are too long for CI and are make targets.
`make model-psrr` makes block figures from a model_step run at tt and sweeps
the model's supply rejection from 1 kHz to 10 MHz at 0.1, 1 and 10 mA.
`make model-histogram` runs model_trim over 200 seeds at tt. Each writes its
table, failures included, into doc/model_sweeps.md and its plot into doc/.

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf cells; cells/src holds the descriptions that tools/schgen.py types out |
| spice/ | hand-written SPICE tops (ldo_analog, devcoreldo) and the logic's co-simulation wrapper |
| layout/ | the KLayout script of the drawn core |
| rtl/ | the trim logic |
| model/ | the real-number model of the regulator and its testbenches |
| flow/ | the OpenROAD flow script of the trim logic, its SDC and configuration |
| benches/ | ngspice benches, the small-signal runner and the measurement code |
| signoff/ | sign-off configuration, the copy of the locked limits, the open items |
| tests/ | measurement tests, logic tests, test cases written here, planted faults |
| doc/ | datasheet, design review and design notes |

The generated files are cells/*.sch (tools/schgen.py, from cells/src),
cells/src/ldo_divider.cell and ldo_tapmux.cell (tools/gen_regular.py),
doc/loops.md (tools/loop_table.py, from the folder of a whole sign-off run),
doc/loadstep.png and doc/startup.png (tools/plot_steps.py, from the same
folder), doc/loop_gain.png, doc/trim_steps.png and doc/trim_histogram.png
(tools/plot_datasheet.py, from the same folder), the tables between the
markers of doc/datasheet.md (tools/datasheet_table.py, from the same folder),
doc/model_sweeps.md, doc/model_psrr.png and doc/model_trim_histogram.png
(tools/model_sweeps.py), and doc/core_layout.png (tools/plot_layout.py, from
the drawn core). The prose of doc/datasheet.md is hand-written.
Everything else is hand-written.

## 6. Open items

Every row, part and fault of the specification that is not met or not built
yet stands in `signoff/pending` with its figure and the reason, and CI prints
that list.

The loop structure of the revised plan (class-AB stage 2 and follower, a leaf
with a two-sided slope detector and a push-pull supply feed-forward into X, a
tail proportional to the load, and no droop path, window or timer) was built on
a development branch and is not on main. In seven attempts it undershot the
0.1 to 10 mA step by 257 mV or more against the specification's 150 mV, while
the present circuit meets that row only through its droop path. The design
note on the revised loop structure gives the attempts and the estimates behind
them (finding T-1 of the design review). On a 100 ns edge into 100 pF, a
proportional path needs a gain of about 2.7 from VS to the pass gate, which at
10 mA would cross unity near 240 MHz. An integrating path needs less
bandwidth, but at the start of the edge it must move X at several
microamperes from a stage-1 tail that the zero-load margin holds near 0.1 uA.
Landing the revised structure would miss a row that is met now, so it waits
for a decision on those bounds.

The faults that the review found in the present circuit (DR-14, DR-15, DR-17,
DR-21, DR-22, DR-26) therefore stay open, and the rows that show them are
missed: the release overshoot, the recovery after each edge, the ripple in
each hold, the step 15 us after enable, the settling before each trim
decision, and the start-up at zero load. PSRR at 100 kHz and the start-up
time and peak at 12 kOhm are missed as well.

Not built: the revised loop and its start-up current. The loop run with
forced biases covers the present circuit's sense line, detector and tail
boosts, not its droop path or the slewing current of stage 2. The model has
no state for the ring after a step, the shelf below the final level or the
slow return after a release, so its recovery is printed beside the
transistors' for comparison only (design note on the model's undershoot
agreement). The core is drawn as a first cut in one device row; ldo_fast,
ldo_assist and the other leaves stay schematic.
