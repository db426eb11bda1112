=============================
devcoreldo design review
=============================

The regulator's plan was reviewed before design work by reviewers with no part
in it, who worked concrete cases through it by hand. A second review of the plan
added four cases (R2-1 to R2-4). The table below keeps each finding with its
failing case, its severity, the fix or the reason for none, and the test or run
that covers it. "Runs" names a bench of ``signoff/devcoreldo.toml``. Its
figures come from the schematic, with the drawn core extracted from commit
60e9654 on. Open items stand in ``signoff/pending``.
The first circuit was reviewed again from the waveforms of its whole sign-off
run (DR-14 to DR-22), and the revised plan once more (DR-23 to DR-27); section
3 keeps those findings.

1. Findings
===========

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A slow-path zero above crossover: stage 1 at 4 uA per side puts f_z near 8 MHz against an f_c of 1.75 MHz at 0.1 mA, a double integrator at crossover.
     - fatal
     - Stage 1 runs on a 0.1 uA fixed tail plus 1/12 of the sense current, and C_T is 1.5 pF, sized so that f_z = gm1/C_T falls under f_c at 0.1 mA. f_z itself has not been extracted from a run.
     - Runs: loop at five loads and every corner, and the inner, follower and tracking loops at 0.1 and 10 mA. Their crossovers and margins, and f_z and the poles from the poles bench, are typed out in the table of loop crossovers. In the whole sign-off run of commit 60e9654, f_z lies at 0.093 to 0.13 f_c at 0.1 mA.
   * - DR-2
     - The plan's zero and four poles at 2.5 f_c leave no margin.
     - serious
     - Phase lost at f_c budgeted at 35 degrees.
     - Runs: loop (phase_margin), poles, and the table of loop crossovers. In the run of commit 60e9654 the detector pole lies at 0.89 to 1.3 f_c and the mirror pole at 0.6 to 1.1 f_c at 0.1 mA, far under the plan's budget, while the margins are 72 deg or more.
   * - DR-3
     - Y held to ground by the inner loop leaves PSRR near 12 dB at 100 kHz.
     - serious
     - C_ps (29 pF) from VIN into a common-gate device at 2.5 uA makes Y follow VIN, and the stage-1 tail tracks the load for loop gain at 100 kHz. The row is still missed (psrr_100k in the pending list).
     - Runs: psrr, printing vy_vin_100k beside psrr_100k_db.
   * - DR-4
     - A follower at 7 uA cannot drive 25 pF at the inner-loop crossover.
     - fatal
     - Follower and stage 2 biased from the sense current; the follower has a 1 pF dominant pole on its shunt gate.
     - Runs: fvf at 0.1 and 10 mA, loaded by C_C and X.
   * - DR-5
     - The inner loop and the tracking loop are closed and unmeasured.
     - serious
     - Both opened at their own joints (ldo_analog_open) and probed.
     - Runs: inner and tracking (project rows of 45 degrees), loadstep ring check (ring_ratio).
   * - DR-6
     - Start-up overshoots to VIN, or does not start within 20 us.
     - serious
     - Start-up assist into X, an enable hold with a pre-biased X and Z2 tied to its diode, a soft start of the amplifier's reference, and a stage-1 tail boost outside an error window at FB. The start-up rows are still missed at 12 kOhm.
     - Runs: startup at 12 kOhm and 120 Ohm, EN after VIN and EN before a 0.1 us ramp, with the peak as a project row.
   * - DR-7
     - A reset with EN high never reruns the search.
     - serious
     - The search starts on a level of synchronised EN and RST_N; reset value 16.
     - Icarus test ``tests/logic/tb_ldo_trim.sv``, run by ``make test``.
   * - DR-8
     - The search runs under OVR and ends at 0 or 31.
     - serious
     - OVR holds or abandons the search, which restarts from 16 when OVR falls before TRIM_DONE.
     - Icarus test ``tests/logic/tb_ldo_trim.sv``.
   * - DR-9
     - Kickback on TRIM_REF takes 2.4 mV of the trim budget.
     - serious
     - Equal rppd and cap_cmim filters on both comparator inputs.
     - Runs: comparator, kick_shift_mv against stiff drive.
   * - DR-10
     - The detector cannot slew Y through C_C.
     - fatal
     - The follower's sink limits the fall of F, so C_C lets go of X once the detector current exceeds it.
     - Runs: loadstep, saving V(X), V(Y) and V(F); the bench no longer saves the detector current. The three phases' times at tt, from an earlier run that did, are in the design note on the phases of the load step.
   * - DR-11
     - The detector's lead is too narrow at 5 uA against 4 uA per side.
     - serious
     - Detector at 0.5 uA plus half the sense current, pair on 0.1 uA plus 1/12 of the sense current; the detector current no longer passes through stage 1.
     - Runs: loop at 0.1 and 10 mA; iq; poles (detector pole).
   * - DR-12
     - Tail tracking empties the stage-1 tail at ss_cold, 10 mA.
     - serious
     - Tail tracking at 1/12 of the sense current, with the pair at a W/L of 10 and a sense diode eight times wider, so that the tail sink saturates with room to spare.
     - Runs: loop prints tail_headroom_v (project row, 0.15 V at 10 mA).
   * - DR-13
     - Model mismatch runs could fill CI.
     - minor
     - One ngspice session per seed measures the amplifier offset, the 32 divider ratios and the comparator offset of that seed.
     - model_trim, 200 seeds at tt. CI prints the time of the whole sign-off run, and the README records it.
   * - R2-1
     - A 0.1 to 10 mA step at ss_cold: once C_C is released the follower takes X back before the load has finished ramping.
     - serious
     - Fixed by a droop path: VS is compared with its own 4 us average, a pre-biased mirror pulls Y down, a push into X hands the hold to stage 2, and 5 pF from VS to Y damps the two integrators. It is held off for 25 us after enable.
     - Runs: loadstep at every corner.
   * - R2-2
     - Mismatch of the detector and feed-forward standing currents in the stage-1 mirror exceeds the trim range.
     - serious
     - Fixed: both currents drain into their own diode and reach X through C_K (20 pF); no standing current enters stage 1's balance.
     - Runs: trim, steps, and model_trim with each seed's amplifier offset (row vout_trimmed_model_3sigma and the project row trim_code_at_rail).
   * - R2-3
     - A load release at VIN 1.8 V drives VOUT towards VIN for microseconds.
     - serious
     - A release overshoot row is set (120 mV at VIN 1.8 V). An over-voltage clamp on FB was tried and not kept (limit cycle through C_C); the row is still missed.
     - Runs: loadstep (overshoot_mv).
   * - R2-4
     - EN falling mid-search lets the search finish on a false code.
     - serious
     - EN low before TRIM_DONE abandons the search and restores code 16; the next EN rise restarts it. RST_N must be held low until VIN is up.
     - Icarus test ``tests/logic/tb_ldo_trim.sv`` (EN fall after every edge of the search).

2. Paths added after the review
===============================

Four paths were added to the first circuit after the plan's review. Each is
listed here with the case it was added for, its test, and what the review of
the first circuit found in it.

.. list-table::
   :header-rows: 1
   :widths: 14 30 26 30

   * - Path
     - Case it was added for
     - Test or run
     - Finding of the later review
   * - Droop path (ldo_droop)
     - R2-1: once C_C lets go of X on a 0.1 to 10 mA step, the slow path cannot hold Y down, and the undershoot passes 150 mV.
     - Runs: loadstep (undershoot), at every corner.
     - It compares VS with its own 4 us average, so it acts as a comparator inside the loop: DR-14 (limit cycle after the release), DR-15 (43 MHz ring and shelf), DR-22 (relaxation at zero load). It is still on main, because the undershoot row is met only through it (section 4).
   * - Soft start of the reference (RSS, CSS)
     - DR-6: the loop winds up while Y travels from VIN to the pass device's threshold.
     - Runs: startup (settle_us, peak_pct) at 12 kOhm and 120 Ohm.
     - DR-26: the ramp is over before the pass device conducts, and the pair is off below about 1 V at ss_cold, so the loop is open for most of the ramp. Still on main.
   * - Stage-1 tail boost outside an FB window (MA1 to MTHB, MH1 to MTHB)
     - DR-6: the 0.1 uA tail takes tens of microseconds to move C_C after start-up.
     - Runs: startup.
     - DR-17: one of six timers and windows that interact at start-up; a window acting on the error. Still on main.
   * - Output discharge while disabled (MN_DIS in ldo_start)
     - DR-20: with EN low, a 1 us VIN ramp couples through the droop path's 5 pF from Y to VS and lifts VOUT to 0.120 V at ff_hot with VDDL absent.
     - Runs: startup (off_vout with VDDL present and absent). Development runs of the startup bench (schematic, after this change) gave 0.063 V at tt, 0.066 V at ss_cold and 0.070 V at ff_hot, with the start-up time and peak unchanged.
     - It acts only while the decoded enable is low, outside the loop, and is off once ENH is high.

3. Review of the first circuit and of the revised plan
======================================================

The findings below come from the waveforms of the first circuit's whole
sign-off run and from the review of the plan as revised after it. The revised
structure was built on a development branch and did not meet the undershoot
row (section 4), so most fixes are not on main yet. Each row says plainly
whether its test exists and whether the fault is fixed.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - DR-14
     - The 10 to 0.1 mA release drives VOUT to VIN for about 5 us and ends in a growing oscillation.
     - fatal
     - Not fixed on main. The revised structure (class-AB stage 2 and follower, two-sided detector, no droop path) brought the release to 160 mV in a development run, with the undershoot at 257 mV. In the whole sign-off run of commit b3d7e5e (core extracted), VOUT does not come back into regulation in the 36 us after the release at any corner: its mean over the last 5 us of the run is 1.39 to 1.57 V at VIN 1.8 V and 1.33 V at ss_cold, VIN 1.5 V (waves read by a short script outside the project).
     - Runs: loadstep at VIN 1.5 and 1.8 V, rows release_overshoot, recovery_us and hold_ripple_mv (project rows). Pending.
   * - DR-15
     - The 0.1 to 10 mA step rings near 43 MHz and then sits 80 to 110 mV low for 5 to 10 us.
     - serious
     - Not fixed on main (droop path kept).
     - Runs: loadstep, recovery_us and hold_ripple_mv over each hold; ``doc/loadstep.png`` from ``tools/plot_steps.py``. Pending.
   * - DR-16
     - PSRR at 100 kHz is 7.3 dB at ff_hot; only the closed-loop Y/VIN was printed.
     - serious
     - Not fixed. The bench now prints the loop gain at 100 kHz and Y/VIN with FB held at AC ground, in magnitude and phase.
     - Runs: psrr (loop_gain_100k, vy_vin_open_100k, vy_vin_open_phase_deg beside psrr_100k_db). Pending.
   * - DR-17
     - Start-up takes 31 us with up to 39% of peak, and a step in the first 25 us after enable sees no droop path.
     - serious
     - Not fixed on main.
     - Runs: startup (settle_us, peak_pct); loadstep with a step 15 us after enable (undershoot_early, project row). Pending.
   * - DR-18
     - Figures in the documents that no run printed.
     - moderate
     - README and pending list figures name the run that printed them and its view (the schematic, with the core extracted from commit 60e9654 on). The crossover of about 42 MHz at 10 mA is set by the droop path's 5 pF from VS to Y: without it a scratch run at tt gave 25.5 MHz and 53 deg (design note on that capacitor).
     - The README's table and the pending list, read against the report of the run they name.
   * - DR-19
     - No row read the waveform after the first extremum.
     - serious
     - Fixed: recovery and ripple rows on every hold, the release at both VINs, and a plot of VOUT, X, Y and F for both edges at the three corners.
     - Runs: loadstep; ``tools/plot_steps.py``, tested in ``tests/measure/test_plot_steps.py``.
   * - DR-20
     - VOUT rises to about 0.9 V while EN is low during a 1 us VIN ramp.
     - serious
     - ldo_start decodes the enable on VIN and holds Y by default, and the droop path's pull-down waits for it. The whole sign-off run of commit 10152d2 still gave 0.120 V at ff_hot with VDDL absent, mostly through the droop path's 5 pF from VS to Y, so ldo_start now also discharges VOUT while the decoded enable is low (section 2). The whole sign-off run of commit 60e9654 gives 0.063 to 0.070 V.
     - Runs: startup, off_vout (project row) with VDDL present and absent.
   * - DR-21
     - Trim decisions taken while VOUT still settles.
     - serious
     - Not fixed: in the whole sign-off run of commit 10152d2 the settle bench gives 11.2 mV still to come after a bit-4 step at ss_cold (8.8 mV at tt), and 10.2 mV after the start-up, against 0.5 mV.
     - Runs: settle (settle_error, project row). Pending.
   * - DR-22
     - A relaxation oscillation after a step from 0.1 mA to zero load at ss_cold.
     - fatal
     - Not fixed on main. In the whole sign-off run of commit b3d7e5e (core extracted), VOUT oscillates through the zero-load hold by 29 to 116 mV peak to peak, and after the step back to 0.1 mA by 50 to 244 mV, at every corner and both VINs (waves read by a short script outside the project).
     - Runs: loadstep steps 0.1 mA to zero and back, with the recovery and ripple rows; loop at zero load (phase_margin_zero_load, project row). Pending.
   * - DR-23
     - The loop rules of the plan contradict each other at 10 mA; zero load is not in the loop bench.
     - serious
     - The loop bench runs at zero load, and psrr prints the loop gain at 100 kHz and the open Y/VIN. The loop structure is unchanged on main.
     - Runs: loop at zero load, psrr.
   * - DR-24
     - A follower limited both ways drops C_C in ordinary use.
     - fatal
     - A class-AB follower (sink gate driven from NFD through 0.5 pF) was built in the development branch; not on main. The present circuit is run with its biases forced to the peaks of an edge: loop_edge.sp takes the peaks of the sense current, the detector's current and the tail boosts over a 0.1 to 10 mA step and release, and the loop bench forces them by bench current sources (bench loop_active). The whole sign-off run of commit 60e9654 gives 55.7 to 80.1 deg at 0.1 mA and 91.7 to 104.6 deg at 10 mA. The droop path and the slewing current of stage 2 are not forced.
     - Runs: recovery and ripple rows, loop_active (phase_margin_active, project row).
   * - DR-25
     - Y cannot keep its new level after an edge without the charge on C_C.
     - fatal
     - In the development branch, C_C of 2 pF and a detector of 5 pF (k C_T) with a 0.5 uA fixed tail returned VOUT within 2 us after the release; not on main.
     - Runs: loadstep recovery rows, including 0.1 mA to zero and back. Pending.
   * - DR-26
     - A reference ramped from 0 V leaves the loop open; a pre-bias of Y can run VOUT to VIN at zero load.
     - serious
     - Not fixed on main (soft start kept). At zero load the whole sign-off run of commit 60e9654 settles only at ss_cold (36.8 us, 28.5% peak); at tt and ff_hot VOUT ends near 1.09 V with EN first.
     - Runs: startup at 12 kOhm, 120 Ohm and zero load (startup_zero_load and startup_peak_zero_load, project rows), settle (start-up part of settle_error). Pending.
   * - DR-27
     - The release was budgeted with the light-load follower limit.
     - serious
     - As DR-14.
     - Runs: loadstep, release_overshoot at VIN 1.5 and 1.8 V. Pending.

4. Findings of the design team
==============================

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - T-1
     - On the 0.1 to 10 mA step in 100 ns the pass gate must fall about 0.4 V while VOUT is at most 150 mV low, a gain from VS to Y of about 2.7 over the edge. At 10 mA such a linear path crosses unity near 240 MHz (hand estimate), and a capacitor from VS to Y gives less than 1.
     - fatal for the revised structure
     - Seven attempts with linear and bounded paths undershot by 257 to 1137 mV or lost their margin at one load or another (design note on the revised loop structure). The present circuit meets the row only through its droop path. An integrating path needs less bandwidth, about 18 MHz, but it must move X at C_C times 2 to 4 mV/ns (4 to 20 uA at C_C of 2 to 5 pF) from an error of about 110 mV at the start of the edge, where the zero-load margin caps stage 1's tail at about 0.1 uA; a weak-inversion pair gives e to the power 110 mV over n U_T, about 20 times its tail, so 2 uA (hand estimates in the same note). Open; decided outside the circuit.
     - Development runs of the loadstep and loop benches on a local branch, tt; not CI runs.
   * - T-2
     - EN high through a 50 us VIN ramp, or VIN moved across its range, leaves VOUT out of regulation.
     - serious
     - Not fixed; EN low until VIN is up; VIN steady.
     - Scratch runs of commit 41f542e, outside the benches.
