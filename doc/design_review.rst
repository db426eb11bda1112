=============================
devcoreldo design review
=============================

The regulator's plan was reviewed before design work by reviewers with no part
in it, who worked concrete cases through it by hand. A second review of the plan
added four cases (R2-1 to R2-4). The table below keeps each finding with its
failing case, its severity, the fix or the reason for none, and the test or run
that covers it. "Runs" names a bench of ``signoff/devcoreldo.toml``; every
figure it gives comes from the schematic. Open items stand in ``signoff/pending``.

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
     - Runs: loop at five loads and every corner, and the inner, follower and tracking loops at 0.1 and 10 mA. Their crossovers and margins are typed out in ``doc/loops.md``. f_z and the individual pole positions are not extracted yet.
   * - DR-2
     - The plan's zero and four poles at 2.5 f_c leave no margin.
     - serious
     - Phase lost at f_c budgeted at 35 degrees.
     - Runs: loop (phase_margin), ``doc/loops.md``. The per-pole table is not made yet.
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
     - Runs: loadstep, saving V(X), V(Y), V(F) and the detector current. The three phases' times at tt are in the design note on the phases of the load step.
   * - DR-11
     - The detector's lead is too narrow at 5 uA against 4 uA per side.
     - serious
     - Detector at 0.5 uA plus half the sense current, pair on 0.1 uA plus 1/12 of the sense current; the detector current no longer passes through stage 1.
     - Runs: loop at 0.1 and 10 mA; iq.
   * - DR-12
     - Tail tracking empties the stage-1 tail at ss_cold, 10 mA.
     - serious
     - Tail tracking at 1/12 of the sense current, with the pair at a W/L of 10 and a sense diode eight times wider, so that the tail sink saturates with room to spare.
     - Runs: loop prints tail_headroom_v (project row, 0.15 V at 10 mA).
   * - DR-13
     - Model mismatch runs could fill CI.
     - minor
     - One ngspice session per seed, once the model exists.
     - CI prints the time of the whole sign-off run. The model is not built yet.
   * - R2-1
     - A 0.1 to 10 mA step at ss_cold: once C_C is released the follower takes X back before the load has finished ramping.
     - serious
     - Fixed by a droop path: VS is compared with its own 4 us average, a pre-biased mirror pulls Y down, a push into X hands the hold to stage 2, and 5 pF from VS to Y damps the two integrators. It is held off for 25 us after enable.
     - Runs: loadstep at every corner.
   * - R2-2
     - Mismatch of the detector and feed-forward standing currents in the stage-1 mirror exceeds the trim range.
     - serious
     - Fixed: both currents drain into their own diode and reach X through C_K (20 pF); no standing current enters stage 1's balance.
     - Runs: trim, steps. The 200-seed model run with the amplifier offset is not built yet.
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

2. Changes after the review
===========================

The droop path, the soft start and the stage-1 tail boost were added after the review, and they change the architecture. They have not had a review of their own yet; the pending list keeps this as an open item.
