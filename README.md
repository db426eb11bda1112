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

A separate droop path (ldo_droop) compares VS with its own average over about
4 us. When VS falls some 20 to 30 mV below that average on a load step, it pulls the
pass gate down and pushes current into X until stage 2 has taken the load over.
In regulation only its 5 pF capacitor from VS to Y takes part in the loops.

After enable, the pass gate and X are held for about 4 us while the bias
settles, and the amplifier's reference then ramps from 0 V to VREF through an
RC of 2.5 us. The stage-1 tail gains 1 uA while FB is more than 125 mV low or
about 47 mV high, so that the slow path slews faster outside that window.

A 5-bit successive-approximation search, written in SystemVerilog, trims VOUT
once after enable against TRIM_REF with a StrongARM comparator and holds its
code until reset. An override pin applies a tester code instead.

## 1. Block diagram

```
 VIN ──┬────────────────┬──────────────────────────────────┬──────────────────┐
    ldo_bias        ldo_core                           ldo_pass         ldo_comparator
 EN ─[ldo_levelup]─► constant-gm   stage 1 ─► X ─► stage 2 ─► Y ─► M_pass ─► VOUT ── 100 pF
                   bias          ▲   ▲     ▲                  │       │ 1:480
                                 │   │  C_C ◄─ F ◄─ follower ◄┘       └─► SENSE ─► tracking bias
                  VREF ─RC─► VR  FB  C_K ◄─ Z2 ◄─ mirror ◄─ detector (C_T from VS)
                                 │                         ◄─ feed-forward (C_ps from VIN)
                          ldo_droop: VS against its average ─► pull-down on Y, push into X
    ldo_tapmux ◄── ldo_divider (rppd, 32 taps) ◄── VS (output sense)
        ▲ code via 5 x ldo_levelup ◄── ldo_trim (SystemVerilog) ◄── CLK, RST_N, OVR, OVR_CODE
 TRIM_REF ──► RC ──► ldo_comparator (StrongARM on VIN) ◄── RC ◄── VOUT
```

## 2. Results

RESULTS_TABLE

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
| EN | input | logic | enables bias, amplifier and pass device; reads low while VDDL is absent |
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
| `make test` | installs pytest if missing, then runs the measurement tests and the Icarus tests of the trim logic |

`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

| Folder | Contents |
|---|---|
| cells/ | xschem schematics of the leaf cells; cells/src holds the descriptions that tools/schgen.py types out |
| spice/ | hand-written SPICE tops (ldo_analog, devcoreldo) and the logic's co-simulation wrapper |
| rtl/ | the trim logic |
| benches/ | ngspice benches, the small-signal runner and the measurement code |
| signoff/ | sign-off configuration, the copy of the locked limits, the open items |
| tests/ | measurement tests, logic tests, test cases written here |
| doc/ | design review and design notes |

The generated files are cells/*.sch (tools/schgen.py, from cells/src),
cells/src/ldo_divider.cell and ldo_tapmux.cell (tools/gen_regular.py), and
doc/loops.md (tools/loop_table.py, from the folder of a whole sign-off run).
Everything else is hand-written.

## 6. Open items

Every row, part and fault of the specification that is not met or not built
yet stands in `signoff/pending` with its best figure and the reason. Not built
yet: the real-number model and its rows, the logic bench around the model, the
OpenROAD flow and its slack rows, the drawn core and its rule rows, the four
planted faults, and the table of loop poles from block runs.
