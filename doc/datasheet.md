# devcoreldo datasheet

devcoreldo is a capless low-dropout regulator hard macro on IHP SG13G2 for a
processor or accelerator core rail. It regulates VOUT to a trimmed 1.2 V at
0.1 to 10 mA from a VIN of 1.5 to 1.8 V over -20 to 100 C. The 100 pF of
on-chip rail capacitance is its only output capacitor, and every device is
sg13_hv.

The error amplifier is a near-weak-inversion NMOS pair with a PMOS mirror,
followed by an NMOS common-source stage that drives the gate of the PMOS pass
device. It is compensated by a voltage buffer: a PMOS flipped voltage follower
senses the gate drive Y and drives the compensation capacitor C_C into the
first-stage output X, so there is no right-half-plane zero and no nulling
resistor. A slope detector on VOUT and a supply feed-forward reach X through
their own coupling capacitors, and a droop path pulls the pass gate down on a
fast load step. A 5-bit successive-approximation search trims VOUT once after
enable against TRIM_REF.

Unless a figure is named otherwise, it comes from the whole sign-off run named
in section 4, and each figure states its view: the schematic with the drawn
core ldo_core extracted, the drawn layout, the logic in Icarus, or the
real-number model. Figures from the model are marked as such, and hand
estimates say so.

## 1. Block diagram

The diagram below shows the blocks and their main signals. ldo_core is the
drawn core, and every other analog block is simulated from its schematic.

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

## 2. Ports

The macro has the following ports. Logic levels are those of VDDL.

| Port          | Direction | Level        | Function                                                         |
|---------------|-----------|--------------|------------------------------------------------------------------|
| VIN           | supply    | 1.5 to 1.8 V | regulator input                                                  |
| VSS           | ground    | 0 V          |                                                                  |
| VOUT          | output    | 1.2 V        | regulated rail, 0.1 to 10 mA                                     |
| VDDL          | supply    | 1.2 V ±10%   | logic and level-shifter supply                                   |
| VREF          | input     | 1.1 V        | reference, drives gates only                                     |
| TRIM_REF      | input     | 1.2 V        | trim target                                                      |
| EN            | input     | logic        | enables bias, amplifier and pass device; reads low without VDDL; hold low until VIN is up |
| RST_N         | input     | logic        | clears the code to 16 and rearms the search                      |
| CLK           | input     | logic, 1 MHz | trim logic and comparator clock                                  |
| OVR           | input     | logic        | applies OVR_CODE and holds or abandons the search                |
| OVR_CODE[4:0] | input     | logic        | tester code                                                      |
| TRIM_DONE     | output    | logic        | the search has finished                                          |
| TRIM_CODE[4:0]| output    | logic        | code applied to the tap mux                                      |

RST_N and EN must be held low until VIN is up. The testbenches drive VREF and
TRIM_REF through 10 kOhm, VDDL through 2 Ohm and CLK through 100 Ohm with 1 ns
edges.

## 3. Operating conditions

The macro is specified under the following conditions.

| Parameter               | Range                    |
|-------------------------|--------------------------|
| VIN                     | 1.5 to 1.8 V, steady (section 7) |
| VDDL                    | 1.08 to 1.32 V           |
| Junction temperature    | -20 to 100 C             |
| Load current            | 0.1 to 10 mA. At zero load only the quiescent current is specified, and VOUT is not held in regulation there (section 4). |
| Load step               | 0.1 to 10 mA in 100 ns   |
| Output capacitance      | 100 pF on chip, cap_cmim |
| VREF, TRIM_REF          | 1.1 V, 1.2 V             |

Every row is held at the three corners below, each at the VIN that the row
names where it names one.

| Corner  | Process | VIN    | VDDL   | Temperature | Resistors, capacitors |
|---------|---------|--------|--------|-------------|-----------------------|
| tt      | typical | 1.65 V | 1.2 V  | 27 C        | typical               |
| ss_cold | slow    | 1.5 V  | 1.08 V | -20 C       | worst case            |
| ff_hot  | fast    | 1.8 V  | 1.32 V | 100 C       | best case             |

No absolute maximum ratings have been simulated for the macro. The limits of
the PDK's sg13_hv devices apply, and nothing beyond the operating conditions
above has been run.

## 4. Results

The table below gives every row of the sign-off configuration with its limit,
the worst figure over the corners and points at which the row is held, where
that figure occurs, its view and the bench that printed it. Specification rows
are the specification's, stretch rows are printed and gate nothing, and project
rows are the project's own. A row with no figure was not measured in the run,
and its status says so.

<!-- rows: begin -->
<!-- generated by tools/datasheet_table.py from the whole sign-off run of commit cc8605e (signoff 1.6c, verdict OPEN); do not edit -->

Every figure below comes from the whole sign-off run of commit cc8605e (signoff 1.6c, verdict OPEN).

| Row | Kind | Limit | Worst figure | Where | View | Bench | Status |
|---|---|---|---|---|---|---|---|
| VOUT after the trim search at 1 mA and VIN 1.5 V, every block on transistors, trim logic acting (`vout_trimmed_typical`) | specification | 1.182 V to 1.218 V | 1.1942 V | tt, 1 mA, VIN 1.5 V | schematic, core extracted | trim | met |
| VOUT after the trim search at 1 mA and VIN 1.5 V, every block on transistors, trim logic acting (`vout_trimmed`) | specification | 1.182 V to 1.218 V | 1.1933 V | ss_cold, 1 mA, VIN 1.5 V | schematic, core extracted | trim | met |
| VOUT at the mid-scale code before the search, reported and not bound (`vout_untrimmed`) | stretch | none, reported | 1.1959 to 1.2028 V | every point | schematic, core extracted | trim | reported (stretch) |
| model: VOUT after trim minus 1.2 V, offsets and divider steps simulated at each seed, mean and 3 sigma (`vout_trimmed_model_3sigma`) | specification | -18 mV to 18 mV, 3sigma of 200 seeds | -9.2581 mV | tt, 1 mA, VIN 1.5 V, 3sigma of 200 samples | model | model_trim | met |
| model: VOUT at the mid-scale code minus 1.2 V, reported and not bound (`vout_untrimmed_model_3sigma`) | stretch | none, reported | -5.4993 to 5.3232 mV | every point | model | model_trim | reported (stretch) |
| smallest VOUT step between adjacent codes over all 31 steps (`trim_step_min`) | specification | at least 4 mV | 4.79 mV | ss_cold, 1 mA | schematic, core extracted | steps | met |
| largest VOUT step between adjacent codes over all 31 steps (`trim_step_max`) | specification | at most 7 mV | 6.34 mV | ff_hot, 1 mA | schematic, core extracted | steps | met |
| adjacent codes whose VOUT step is not positive (`trim_monotonic`) | specification | at most 0 | 0 | tt, 1 mA | schematic, core extracted | steps | met |
| 0.1 to 10 mA load step with 100 ns edges, VIN 1.5 V (`undershoot`) | specification | at most 150 mV | 129.14 mV | ff_hot, VIN 1.5 V | schematic, core extracted | loadstep | met |
| 0.1 to 10 mA load step with 100 ns edges, VIN 1.5 V (`undershoot_stretch`) | stretch | at most 80 mV | 129.14 mV | ff_hot, VIN 1.5 V | schematic, core extracted | loadstep | missed (stretch) |
| regulator loop gain broken at the output sense node (`phase_margin`) | specification | at least 45 deg | 71.717 deg | ff_hot, 1 mA | schematic, core extracted | loop | met |
| local loop of the flipped voltage follower (`fvf_phase_margin`) | specification | at least 45 deg | 95.376 deg | tt, 100 uA | schematic, core extracted | fvf | met |
| VIN to VOUT rejection at 100 kHz, 10 mA (`psrr_100k`) | specification | at least 20 dB | 7.2458 dB | ff_hot, 10 mA, VIN 1.5 V | schematic, core extracted | psrr | missed |
| VIN to VOUT rejection at 100 kHz, 10 mA (`psrr_100k_stretch`) | stretch | at least 30 dB | 15.921 dB | tt, 10 mA | schematic, core extracted | psrr | missed (stretch) |
| VIN current at zero load once the regulator has settled, read from a transient (`quiescent_current`) | specification | at most 120 uA | 60.415 uA | tt | schematic, core extracted | iq | met |
| enable to VOUT within 2% of its final value, override code held (`startup`) | specification | at most 20 us | 31.66 us | tt, 12 kOhm | schematic, core extracted | startup | missed |
| supply up and enable asserted to bias current within 10% of its final value (`bias_startup`) | specification | at most 5 us | 1.2089 us | ss_cold, VIN ramp 0.1 us | schematic, core extracted | bias | met |
| input-referred offset of the trim comparator before trim, inputs at 1.2 V (`comparator_offset_sigma`) | specification | at most 2.5 mV, sigma of 30 seeds | 1.1134 mV | tt, VIN 1.5 V, sigma of 30 samples | schematic, core extracted | comparator | met |
| model undershoot against the transistor load step at the same corner (`model_undershoot_agreement`) | specification | at most 15 % | 8.057 % | ff_hot, VIN 1.5 V | model | model_step | met |
| failed checks of the trim logic bench (`logic_bench`) | specification | at most 0 | 0 | tt | RTL and model, Icarus | logic_bench | met |
| outputs that are unknown after reset (`logic_reset`) | specification | at most 0 | 0 | tt | RTL, Icarus | logic_reset | met |
| violations left after detailed routing (`flow_route`) | specification | at most 0 | 0 | tt | routed logic | flow | met |
| worst setup slack at the slow corner with 5% derate (`flow_setup_slow`) | specification | at least 0 ns | 598.43 ns | tt | routed logic | flow | met |
| worst hold slack at the slow corner with 5% derate (`flow_hold_slow`) | specification | at least 0 ns | 0.3047 ns | tt | routed logic | flow | met |
| worst setup slack at the fast corner with 5% derate (`flow_setup_fast`) | specification | at least 0 ns | 599.22 ns | tt | routed logic | flow | met |
| worst hold slack at the fast corner with 5% derate (`flow_hold_fast`) | specification | at least 0 ns | 0.097 ns | tt | routed logic | flow | met |
| largest distance from N+ outside a well to a substrate tie (LU.b) (`rule_lu_b`) | specification | at most 20 um | 11.34 um | tt | drawn layout | rules | met |
| spacings beside wide Metal1 to Metal5 and TopMetal2 lines under the kit's values (`rule_wide_metal_space`) | specification | at most 0 | 0 | tt | drawn layout | rules | met |
| slow-path zero, where the fast path's current into X rises to the slow path's, X held at AC ground (`pole_table_zero`) | project | 100 Hz to 1 GHz | 260.2 kHz | ss_cold, 100 uA | schematic, core extracted | poles | met |
| detector source pole, the fast path's current into X 3 dB under k C_T s (`pole_table_detector`) | project | 100 Hz to 1 GHz | 2.523 MHz | ss_cold, 100 uA | schematic, core extracted | poles | met |
| stage-1 mirror pole, common-gate gain from the tail node into the diode node 3 dB down (`pole_table_mirror`) | project | 100 Hz to 1 GHz | 1.966 MHz | ff_hot, 100 uA | schematic, core extracted | poles | met |
| FB line pole, VS through the divider and tap mux to the pair gate 3 dB down (`pole_table_fb`) | project | 100 Hz to 1 GHz | 9.471 MHz | ss_cold, 10 mA | schematic, core extracted | poles | met |
| output pole, impedance at VOUT with the pass gate held 3 dB down (`pole_table_output`) | project | 100 Hz to 1 GHz | 23.54 kHz | ff_hot, 100 uA | schematic, core extracted | poles | met |
| regulator loop gain broken at the output sense node, zero load, where the quiescent current is specified (`phase_margin_zero_load`) | project | at least 45 deg | 63.114 deg | ss_cold, zero load | schematic, core extracted | loop | met |
| regulator loop with the sense line, the detector and the stage-1 tail forced to the peaks of a 0.1 to 10 mA step and release (`phase_margin_active`) | project | at least 45 deg | 55.726 deg | ff_hot, 100 uA | schematic, core extracted | loop_active | met |
| inner loop of stage 2, the follower and C_C, opened at the stage-2 gate (`inner_phase_margin`) | project | at least 45 deg | 56.225 deg | ff_hot, 100 uA | schematic, core extracted | inner | met |
| tracking loop of the sense current, opened in the sense line (`tracking_phase_margin`) | project | at least 45 deg | 180 deg | tt, 100 uA | schematic, core extracted | tracking | met |
| VDS of the stage-1 tail sink over its saturation voltage, 10 mA (`tail_headroom`) | project | at least 0.15 V | 0.16486 V | ss_cold, 10 mA | schematic, core extracted | loop | met |
| VOUT still to come between N_SETTLE and 4 N_SETTLE after a code change of bit 4 or bit 0, up and down, and between the first strobe and 35 us later (`settle_error`) | project | at most 0.5 mV | 11.279 mV | ss_cold, 1 mA | schematic, core extracted | settle | missed |
| VOUT peak over its final value during start-up, EN after VIN and EN before a 0.1 us VIN ramp (`startup_peak`) | project | at most 5 % | 23.809 % | ss_cold, 12 kOhm | schematic, core extracted | startup | missed |
| enable to VOUT within 2% of its final value at zero load (1 GOhm), override code held (`startup_zero_load`) | project | at most 20 us | none |  |  | startup | missed, no figure |
| VOUT peak over its final value during start-up at zero load (1 GOhm) (`startup_peak_zero_load`) | project | at most 5 % | none |  |  | startup | missed, no figure |
| VOUT peak with EN low through a 1 us VIN ramp, with VDDL present and absent and no load (`off_vout`) | project | at most 0.1 V | 0.069673 V | ff_hot, 12 kOhm | schematic, core extracted | startup | met |
| second over first excursion of VOUT on 1 to 1.1 mA steps, the larger of the two edges (`ring`) | project | at most 0.3 | 0.025147 | ss_cold, VIN 1.5 V | schematic, core extracted | loadstep | met |
| VOUT rise on a 10 to 0.1 mA release with a 100 ns edge (`release_overshoot`) | project | at most 120 mV | 612.95 mV | ss_cold, VIN 1.8 V | schematic, core extracted | loadstep | missed |
| edge start to VOUT within 2% of its hold's final value, worst of 0.1 to 10 mA, back, to 0 and back, and of 0.1 to 10 mA 15 us after EN (`recovery_us`) | project | at most 5 us | none |  |  | loadstep | missed, no figure |
| 0.1 to 10 mA load step with a 100 ns edge 15 us after EN, VIN 1.5 V (`undershoot_early`) | project | at most 150 mV | none |  |  | loadstep | missed, no figure |
| peak-to-peak VOUT over the last 5 us of each 12 us load hold and before the first edge (`hold_ripple_mv`) | project | at most 5 mV | 244.29 mV | tt, VIN 1.8 V | schematic, core extracted | loadstep | missed |
| trip shift of the trim comparator from its kickback through the real input filters and source impedances (`comparator_kick`) | project | at most 0.5 mV | 0.02 mV | tt, VIN 1.5 V | schematic, core extracted | comparator | met |
| VOUT at the mid-scale code over 30 mismatch seeds, mean and 3 sigma within the +-80 mV that the trim can correct (`untrimmed_offset_3sigma`) | project | 1.12 V to 1.28 V, 3sigma of 30 seeds | 1.1918 V | tt, 10 mA, VIN 1.5 V, 3sigma of 30 samples | schematic, core extracted | psrr | met |
| model: share of the 200 seeds whose search ends at code 0 or 31, where the trim range may not reach (`trim_code_at_rail`) | project | at most 0, mean of 200 seeds | 0 | tt, 1 mA, VIN 1.5 V, mean of 200 samples | model | model_trim | met |
<!-- rows: end -->

The missed rows and those without a figure are listed below with the reason
that the list of open items gives. Design notes record the attempts on each.

<!-- missed: begin -->
<!-- generated by tools/datasheet_table.py from the whole sign-off run of commit cc8605e (signoff 1.6c, verdict OPEN); do not edit -->

- `undershoot_stretch`, missed (stretch): 129.14 mV at ff_hot, VIN 1.5 V against at most 80 mV.
- `psrr_100k`, missed: 7.2458 dB at ff_hot, 10 mA, VIN 1.5 V against at least 20 dB. Open item: 7.25 dB at ff_hot (14.03 dB tt, 19.47 dB ss_cold), whole sign-off run of commit 60e9654, schematic with the core extracted; the loop gain at 100 kHz is 12.3 at ff_hot (19.2 tt, 21.7 ss_cold), and with FB held at AC ground Y follows VIN by 0.976 at 9.5 deg at ff_hot (1.056 at 5.8 deg tt, 1.110 at 5.1 deg ss_cold), so the feed-forward errs in both magnitude and phase where the loop gain is lowest; three attempts in the design note Supply rejection at 100 kHz: attempts.
- `psrr_100k_stretch`, missed (stretch): 15.921 dB at tt, 10 mA against at least 30 dB.
- `startup`, missed: 31.66 us at tt, 12 kOhm against at most 20 us. Open item: 31.7 us at tt, 12 kOhm (30.7 us ss_cold, 30.2 us ff_hot at 12 kOhm; 14.4 to 20.1 us at 120 Ohm), whole sign-off run of commit 60e9654, schematic with the core extracted; the worst case is EN before the VIN ramp, where X is held high after the ramp and VOUT reaches VIN, and with VIN first the soft start is over before Y reaches the threshold of the pass device; five attempts in the design note Start-up time and peak: attempts.
- `settle_error`, missed: 11.279 mV at ss_cold, 1 mA against at most 0.5 mV. Open item: 11.28 mV at ss_cold (8.96 mV tt, 4.99 mV ff_hot), whole sign-off run of commit 60e9654, schematic with the core extracted; the slow path, at its light-load tail and with the droop path's hold, is still moving VOUT after N_SETTLE (DR-21); two attempts in the design note Settling before a trim decision: attempts.
- `startup_peak`, missed: 23.809 % at ss_cold, 12 kOhm against at most 5 %. Open item: 23.8% at ss_cold, 12 kOhm (19.1% tt, 8.9% ff_hot at 12 kOhm; 0.26 to 1.5% at 120 Ohm), whole sign-off run of commit 60e9654, schematic with the core extracted; same cause as the start-up time; five attempts in the design note Start-up time and peak: attempts.
- `startup_zero_load`, missed, no figure. Open item: 36.8 us at ss_cold; at tt and ff_hot VOUT ends at 1.093 and 1.092 V with EN first, out of regulation, so no figure is printed (VIN first: 39.6 us tt, 35.6 us ss_cold, 19.4 us ff_hot), whole sign-off run of commit 60e9654, schematic with the core extracted; the soft start and the slow path at the light-load tail cannot hold VOUT at zero load (DR-26).
- `startup_peak_zero_load`, missed, no figure. Open item: 28.5% at ss_cold; no figure at tt and ff_hot, where VOUT ends out of regulation with EN first (VIN first: 40.7% tt, 1.7% ff_hot), whole sign-off run of commit 60e9654, schematic with the core extracted; same cause as startup_zero_load (DR-26).
- `release_overshoot`, missed: 612.95 mV at ss_cold, VIN 1.8 V against at most 120 mV. Open item: 613.0 mV at ss_cold, VIN 1.8 V (609.7 mV tt, 610.1 mV ff_hot at 1.8 V; 311 to 315 mV at 1.5 V, where VOUT reaches VIN), whole sign-off run of commit 60e9654, schematic with the core extracted; the droop path pulls Y only down and the follower sources freely, so nothing lifts Y on a release (DR-14); three attempts in the design note Release overshoot: attempts, the third being the revised structure, which is not on main.
- `recovery_us`, missed, no figure. Open item: 12 us, the whole hold, at ss_cold, VIN 1.5 V and ff_hot, VIN 1.8 V; at tt and ss_cold at 1.8 V and at ff_hot at 1.5 V the step 15 us after EN finds VOUT out of regulation, so no figure is printed (at tt, 1.5 V the edges recover in 6.6, 6.6, 5.3 and 7.8 us), whole sign-off run of commit 60e9654, schematic with the core extracted; VOUT stays near VIN after the release and rings and shelves after the step (DR-14, DR-15); in the whole sign-off run of commit b3d7e5e VOUT does not return within 2% in the 36 us after the release at any corner.
- `undershoot_early`, missed, no figure. Open item: 1154.8 mV at tt, VIN 1.5 V (688.9 mV ss_cold at 1.5 V, 516.9 mV ff_hot at 1.8 V); at ff_hot, 1.5 V and at tt and ss_cold, 1.8 V VOUT is out of regulation 15 us after EN, so no figure is printed, whole sign-off run of commit 60e9654, schematic with the core extracted; the start-up has not settled and the droop path is still held off (DR-17).
- `hold_ripple_mv`, missed: 244.29 mV at tt, VIN 1.8 V against at most 5 mV. Open item: 244.3 mV at tt, VIN 1.8 V (50.2 to 244.3 mV over the six runs), whole sign-off run of commit 60e9654, schematic with the core extracted; after the steps to and from zero load VOUT rings or oscillates through the hold (DR-22), besides the ring after the step and the slow return after the release (DR-15).
<!-- missed: end -->

## 5. Trim

### 5.1 Sequence

VOUT is VREF divided by the ratio of the selected divider tap, and a higher
code selects a lower tap and raises VOUT. The search starts when EN and RST_N
are both high (each through two flip-flops on CLK), OVR is low and the search
is not done. The code sits at 16 while the regulator starts. Each bit from
bit 4 down is then set, the loop settles, the comparator is strobed, and the
bit is cleared when VOUT is above TRIM_REF. The search ends on the largest
code with VOUT at or below TRIM_REF and raises TRIM_DONE.

The table below gives the sequence in cycles of CLK. The times at 1 MHz are a
count of these cycles, not a simulated figure.

| Step                                     | Cycles     | Time at 1 MHz |
|------------------------------------------|------------|---------------|
| EN and RST_N through the synchronisers   | 2          | 2 us          |
| start-up at code 16 (N_START)            | 24         | 24 us         |
| each bit: set, settle (N_SETTLE), strobe | 1 + 8 + 1  | 10 us         |
| whole search from the first set          | 50         | 50 us         |
| EN to TRIM_DONE                          | about 77   | about 77 us   |

The logic reacts to the control pins as follows.

| Event                                   | Result                                                         |
|-----------------------------------------|----------------------------------------------------------------|
| RST_N low                               | code 16, TRIM_DONE low, the search rearms                      |
| EN falls and rises again after TRIM_DONE| the code is kept and no new search starts                      |
| EN falls before TRIM_DONE               | the search is abandoned, the code returns to 16, and the next EN rise restarts it |
| OVR high at any time                    | OVR_CODE is applied and the search waits or is abandoned       |
| OVR falls before TRIM_DONE              | the search restarts from code 16                               |
| CLK stopped                             | the code holds and TRIM_DONE does not rise                     |

Note that the settling before each decision misses its project row
(`settle_error` in section 4), so the search can end on a code other than the
one nearest TRIM_REF.

### 5.2 Steps and spread

The trim steps are read from the steps bench, which drives each of the 32
codes into the regulator at 1 mA. The plot below shows VOUT against code and
the step to the next code at each corner, with the limits of 4 and 7 mV.

![VOUT against trim code](trim_steps.png)

The spread over mismatch seeds is taken from the model. The model_trim bench
simulates the blocks of each seed (comparator and amplifier offsets, divider
steps) and runs the trim search on the model. The histogram below shows VOUT
minus 1.2 V before and after the search, with the limit of 18 mV.

![Model trim over mismatch seeds](trim_histogram.png)

The same search over 200 seeds, run outside CI by `make model-histogram`, is
kept in the generated page of model sweeps (doc/model_sweeps.md).

## 6. Start-up and enable

While EN is low, ldo_start holds the pass gate at VIN and VOUT is discharged
to VSS. The enable is decoded again on VIN and released only when the level
shifter drives both of its outputs, so EN reads as low while VDDL is absent.
With EN high through a 50 us VIN ramp, VOUT has failed to come into regulation
at 12 kOhm at ff_hot: 350 us after the ramp it still oscillated at 7 MHz, 140 mV
peak to peak about 1.68 V. At tt and ss_cold, ramped to 1.65 and 1.5 V, it
peaked at 1.39 and 1.49 V and came within 2% 52 and 27 us after the ramp. These
are scratch runs of commit 41f542e outside the project's benches, with code 16
held and the schematic with the core extracted. After enable, X is held for about 2 us while the bias
settles, and the amplifier's reference then ramps from 0 V to VREF through an
RC of 2.5 us (design values of ldo_assist, not measured). The trim search then
starts as in section 5.

The plot below shows VOUT, X, Y and F from EN at each corner, with VIN up
first and a 12 kOhm load. The rows `startup` and `startup_peak` in section 4
give the time to 2% and the peak, and `off_vout` gives VOUT while EN is low.

![Start-up from EN](startup.png)

## 7. Load step, release and line

The plot below shows VOUT, X, Y and F around the step from 0.1 to 10 mA and
the release back to 0.1 mA, both with 100 ns edges at VIN 1.5 V, at each
corner. The rows `undershoot`, `release_overshoot`, `recovery_us`,
`hold_ripple_mv` and `ring` in section 4 give the figures.

![Load step and release](loadstep.png)

VIN must be steady. Moves of VIN across its range have failed at every
corner. With VIN from 1.5 to 1.8 V in 10 us, held 30 us and back in 10 us at
10 mA, VOUT moved by up to 180 to 260 mV and stayed more than 18 mV (the trim
tolerance) from its level for 41 to 55 us. The same move in 100 us kept VOUT
within 8.3 mV at 10 mA, but at 0.1 mA VOUT moved by up to 66 to 97 mV and
stayed more than 18 mV away for 211 to 224 us. These are scratch runs of
commit 41f542e outside the project's benches, with code 16 held, VIN from an
ideal source and the schematic with the core extracted. No line-transient row
is held, and the supply rejection of section 8 is the only row on the macro's
response to VIN.

## 8. Supply rejection

The PSRR rows hold the transistors at 100 kHz and 10 mA (rows `psrr_100k` and
`psrr_100k_stretch` in section 4). The rejection against frequency comes from
the model. `make model-psrr` runs the model on block figures from a model_step
run at tt, adds a 10 mV sine to VIN of 1.5 V from 1 kHz to 10 MHz at four
points a decade, and reads the amplitude of VOUT at that frequency at 0.1, 1
and 10 mA. The plot below is that sweep, and its table, its commit and any
failed point are in the generated page of model sweeps (doc/model_sweeps.md).

![Model PSRR against frequency](model_psrr.png)

The model's sweep is not a prediction of the circuit's rejection. At 100 kHz
and 10 mA the model gives 46.8 dB (sweep of commit 5f2d8ff), while the
transistors give the figure of row `psrr_100k` in section 4, some 30 dB less.
The model carries the supply feed-forward as a real gain from VIN to Y, the
magnitude that the PSRR deck reads with FB held, and leaves out its phase,
which that deck reads at 5 to 10 deg. The difference has not been traced
further, and only the transistor row is a figure of the macro.

## 9. Loop gain

The regulator loop is broken at the output sense node with Tian's probe. The
table below gives its crossover and phase margin at 0.1 and 10 mA at each
corner, from the loop bench of the run named in section 4. The tables of loop
crossovers and poles (doc/loops.md) give the other loads and loops.

<!-- loop: begin -->
<!-- generated by tools/datasheet_table.py from the whole sign-off run of commit cc8605e (signoff 1.6c, verdict OPEN); do not edit -->

| Corner | Crossover at 0.1 mA | Margin at 0.1 mA | Crossover at 10 mA | Margin at 10 mA |
|---|---|---|---|---|
| tt | 3.058 MHz | 96.2 deg | 41.12 MHz | 94.3 deg |
| ss_cold | 1.931 MHz | 132.8 deg | 38.32 MHz | 105.2 deg |
| ff_hot | 3.279 MHz | 85.6 deg | 40.11 MHz | 89.4 deg |
<!-- loop: end -->

The plot below shows the magnitude and phase of the loop gain at both loads
and every corner.

![Loop gain at 0.1 and 10 mA](loop_gain.png)

## 10. Quiescent current

The quiescent current is the VIN current at zero load at the typical corner,
read from a transient once the regulator has settled (row
`quiescent_current` in section 4). The budget by branch below is the
architecture's hand estimate, not a measured figure.

| Branch                                        | Budget (hand estimate) |
|-----------------------------------------------|------------------------|
| bias                                          | 6 uA                   |
| stage 1, fixed part of the tail               | under 0.05 uA          |
| detector and its mirrors                      | 6 uA                   |
| supply feed-forward                           | 6 uA                   |
| stage 2 at rest                               | 30 uA                  |
| follower and level shift                      | 12 uA                  |
| divider                                       | 5 uA                   |
| start-up, comparator, level shifters, logic   | 1 uA and leakage       |

## 11. Drawn core

The drawn core ldo_core holds the two stages of the amplifier, the follower
with its level shift and C_C, with the input pair in a common-centroid array.
The table below comes from its own configuration's run beside the run of
section 4. The rest of the macro is not drawn, so no area of the whole macro
is given.

<!-- core: begin -->
<!-- generated by tools/datasheet_table.py from the whole sign-off run of commit cc8605e (signoff 1.6c, verdict OPEN); do not edit -->

| Figure | Value |
|---|---|
| Area of the drawn core ldo_core | 29338 um2 |
| Extracted wiring capacitance | 520 fF |
| DRC, LVS, extraction | pass, pass, pass |
| Verdict of its configuration | PASS |
<!-- core: end -->

![Drawn core](core_layout.png)

## 12. Model

model/devcoreldo_model.sv is a real-number SystemVerilog model of the
regulator at a fixed time step. It runs in Icarus and holds one state for
each of VOUT, the gate drive Y, the sensed feedback, stage 1's and the
detector's currents, the droop path's average of VOUT and its pull. Its
figures are loaded from a file of block figures, and they come from block
runs made in the same bench run and at the same corner.

The table below lists what the model carries and the block run that gives it
in the model_step bench. The model_trim bench gives the static figures of
each mismatch seed instead (amplifier offset, the 32 divider ratios and the
comparator offset) and leaves the dynamic ones at the plan's estimates, since
only the search's end point is judged there.

| Figure | Block run in model_step |
|---|---|
| Pass current against VSG, and its slope against VSD | DC sweeps of ldo_pass at VOUT of 1.2 and 1.1 V |
| Capacitance of Y, C_C, C_follow, rail capacitance | AC of every block on Y; the cap_cmim devices named in the netlist and the bench |
| Stage 2's slew limits in both directions | ldo_core with its gate driven to either rail and Y held |
| Droop path's pull on Y and push into X, their response time, its average | steps of VS into ldo_droop with Y and X held |
| Stage 1's transconductance at 0.1 and 10 mA, the fast path's k C_T and detector pole at both loads, mirror and FB-line poles | the poles deck at 0.1 and 10 mA |
| Boost of stage 1's tail at a large error | ldo_assist with FB 0.3 V under VR |
| Divider ratios and resistance | DC of ldo_divider |
| Quiescent current | VIN current at the operating point of the poles deck at 0.1 mA |
| Gain from VIN to Y with FB held | the PSRR deck at 10 mA |
| Comparator and amplifier offsets (model_trim) | one ngspice session per seed: the amplifier loop at DC and a bisection of the comparator's trip |

Two of the model's figures are not block runs. Stage 1's slope factor, which
sets its tail current from its measured transconductance, is taken as 1.3, a
weak-inversion estimate. The assist's boost, which the circuit switches in
outside a window of FB, grows smoothly with the error in the model, so that
the model has no threshold.

The model's undershoot on the 0.1 to 10 mA step is held against the
transistor load step of the same run by the row `model_undershoot_agreement`
of section 4. The table below gives what model_step printed at VIN 1.5 V in
the whole sign-off run of commit b9a38de (the run of cc8605e printed the same): the transistors' figures (schematic
with the core extracted) beside the model's. The model's crossover and margin
come from its small-signal loop at its own figures, and the transistors' from
the loop bench of the same run (section 9).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Undershoot, transistors / model | 115.3 / 119.2 mV | 114.9 / 111.5 mV | 129.1 / 139.5 mV |
| Agreement (row `model_undershoot_agreement`) | 3.4% | 3.0% | 8.1% |
| Release overshoot, transistors / model | 311.0 / 296.1 mV | 312.9 / 296.8 mV | 314.6 / 291.6 mV |
| Recovery to 2% after the step, transistors / model | 6.6 / 0.1 us | 6.7 / 0.1 us | 7.5 / 0.4 us |
| Recovery to 2% after the release, transistors / model | 6.6 / 5.5 us | 12.0 / 7.0 us | 5.4 / 4.3 us |
| Crossover at 0.1 mA, transistors / model | 3.06 / 1.83 MHz | 1.93 / 2.00 MHz | 3.28 / 1.59 MHz |
| Crossover at 10 mA, transistors / model | 41.1 / 38.3 MHz | 38.3 / 39.0 MHz | 40.1 / 35.5 MHz |
| Phase margin at 0.1 mA, transistors / model | 96.2 / 90.8 deg | 132.8 / 90.0 deg | 85.6 / 93.4 deg |
| Phase margin at 10 mA, transistors / model | 94.3 / 100.5 deg | 105.2 / 97.6 deg | 89.4 / 109.0 deg |
the ring after a step, the shelf below the final level, or the slow return
after a release, which the transistors show, so its recovery is printed
only for comparison and is not a figure of the macro. Its overshoot right
after the step's undershoot is also some 70 to 100 mV above the transistors'
in the same runs.
