.. ---------------------------------------------------------------------------
.. design_review.rst  Review of the converter plan and its coverage
.. ---------------------------------------------------------------------------

Design review
=============

1. Review of the plan
---------------------

The plan of the converter was reviewed before design work started. Each row
below is a case that would have broken the plan, with its severity, the fix
taken and the test or run of this repository that now covers it. Rows R1 to
R10 come from the first review; rows S1 to S4 come from a second reading of
the plan and the specification. A row that names a part not built yet is
listed in ``signoff/pending``. The state cases of the converter run in
the ``states`` bench (row ``loop_states`` of the project's own, at tt); the
main conversion runs in the ``loop`` bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The kit's dVBE of a 1:8 pair has its own TC near 3480 ppm/C, so the
       3000 to 4000 ppm/C range needs lambda from about 110 to 3000, which
       the first trim grid did not reach.
     - blocks tc rows
     - TB = 0 turns the CTAT path off; seven geometric C_B units on a node M
       of constant capacitance; C_A spans 2:1 so the bands overlap.
     - ``tc`` bench (tc_min_ppm, tc_max_ppm, tc_ptat_ppm, code_3500,
       tc_step_max_ppm); TC fit tests with a known slope, curvature and an
       emission-coefficient term in ``tests/test_kulon.tcl``.
   * - R2
     - With M reset to ground, M falls below ground at large C_B codes and
       the off reset switch conducts.
     - blocks end codes
     - M resets to VCMI with the top plates; C_M of about 300 fF keeps the
       step of M under 0.17 V at the largest unit.
     - ``refload`` bench at TB = 7, both POL, every corner: node M stays
       between 0.40 and 0.74 V and the CTAT charge through C_br is 0.996
       to 0.998 of C_B' VBEC (CI run); ``states`` bench cases ctat_minus
       and ctat_plus at tt.
   * - R3
     - Dynamic range at 85 C misses 70 dB when the full scale follows the
       C_A code and OTA and reference noise are left out.
     - blocks dr
     - C_S and C_A are one array design on one code (k_s = 1), so the full
       scale equals V_REF at every code.
     - ``model`` bench, row dr and fs_mod_mv, every corner: 71.56 dB at
       ff_hot, with the OTA and reference noise (CI run).
   * - R4
     - Magic's npn generator gives GDS that the kit's deck refuses.
     - blocks layout
     - Take the kit's npn13G2 cells from its GDS library.
     - ``layout/core.tcl`` places the kit's cells; ``signoff/core.toml``
       checks DRC and LVS of kulon_bias and kulon_ref, and its planted
       fault moves the middle npn column onto VBE1.
   * - R5
     - The gain-error budget lacked the curvature of dVBE - VBE/lambda and a
       single conversion's quantisation.
     - erodes gain error
     - Gain points are means of 16 stepped conversions; curvature has its
       own budget line.
     - ``model`` bench, row gain_error with the single-conversion worst
       beside it, every corner; ``tests/test_model.tcl`` (known slope and
       curvature, swapped sign and doubled lambda, truncated sweep,
       garbled and missing input).
   * - R6
     - CAL bridging the pins stores the shunt current of the calibration
       as offset.
     - blocks offset in use
     - CAL opens both pin switches and ties both C_S bottoms to VINN
       (``kulon_phase`` decode of EPP, EPN, ENP, ENN).
     - ``states`` bench cases cal_slc0 and cal_slc1 with 40 mV at the pins
       (balanced count, transistors). The model opens the pins under CAL
       by construction, so the offset bench's calibration with 2 A and
       -1 A in its two halves shows only the controller's arithmetic
       (design review H7).
   * - R7
     - The 256-cycle transistor loop may outlast the run limit.
     - can time out loop rows
     - Only the needed nodes saved; the state cases run in their own
       bench, in parallel processes at tt; loop numerics and reset cycles
       per corner (design notes 7.2 to 7.4); the three loop corners run
       side by side in CI.
     - ``loop`` bench prints cpu_s: 1632 to 1888 s a conversion in the
       CI run, within the bench's 90 minutes; CI took 40 minutes of
       wall time. Still over the plan's 20 minutes (pending ``loop-cpu``).
   * - R8
     - OTA phase margin benched in phi2 alone; phi1 hold and reset have a
       higher feedback factor.
     - erodes stability
     - Compensated for beta = 1 (20 fF on each output); the bench breaks
       the loop in all three states with their real loads.
     - ``ota`` bench prints pm_phi1, pm_phi2, pm_rst and pm_deg.
   * - R9
     - Full scale written with C_A/C_S twice puts the expected count off by
       4 to 9 counts.
     - blocks loop rows
     - FS_mod = (C_A/C_S) V_REF, once.
     - ``count_err`` tests with C_A different from C_S.
   * - R10
     - The npn13G2 card is validated for VBE 0.65 to 0.96 V; the core runs
       at 0.5 to 0.71 V.
     - minor
     - Stated with every figure that rests on the card.
     - README and datasheet text.
   * - S1
     - No row runs the CTAT path on transistors: at the fixed code a wrong
       attenuation or an inverted POL moves the count by less than 1.
     - erodes gain error
     - ``loop`` converts at TB = 7, TA = 0 in both polarities, where the CTAT
       term moves V_REF by about 16 %, and holds each count to its charge
       balance. The measured lambda is not fed back to tc yet.
     - ``states`` bench at tt, cases ctat_minus and ctat_plus
       (err_ctat_minus, err_ctat_plus, inside states_err, row
       loop_states).
   * - S2
     - Mismatch of the two 80 nA mirror legs of the reference core adds a
       dVBE error that is nearly constant over temperature, which the 27 C
       trim cannot remove.
     - erodes gain error
     - Mirror devices sized for low VT mismatch. The seeded run gives at
       most 0.104 % after a 27 C trim over 16 samples (extracted core,
       tt), from the PMOS mirror legs; npn mismatch alone gives 0.0013 %.
       That is under a third of the gain-error limit, so the mirrors stay.
     - ``match`` bench, row dvbe_match (16 samples, tt).
   * - S3
     - CAL and the second SLC polarity are never simulated on transistors,
       so a wrong decode stores a false offset or cancels every second
       conversion.
     - blocks the job
     - Converted on transistors.
     - ``states`` bench at tt, cases cal_slc0, cal_slc1 (balanced count)
       and slc (mirrored count), inside states_err (row loop_states).
   * - S4
     - The start-up bench can pass with the start-up leg missing, because a
       fast supply ramp starts the loop by displacement current.
     - blocks start-up
     - The bias bench also starts from the dead state and reports the worst
       of the two; a planted fault removes the leg.
     - ``bias`` bench (start_fast_us, start_slow_us, start_us); fault
       ``tests/faults/no_startup_leg.patch``.

2. Review of the first cut
--------------------------

The first cut was read against the specification by one reviewer who had no
part in it, with three short decks of its own, and the stop of the
whole-loop transient was traced in hand decks. Rows C1 and C2 remain open
(loop rows and ``loop-cpu`` in ``signoff/pending``).

The reference error of C3 and C4 is budgeted as a share of the 1 % gain
error: the dVBE error under load must stay within 0.1 % at every corner
(row ref_load), a tenth of the limit, because it moves with corner and
temperature and the 27 C trim does not remove it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - The whole-loop transient stops with "timestep too small" after 27 to
       250 us, in every state and at every corner.
     - blocks loop rows
     - Cause traced (design note 4.1): one Newton step runs a small logic
       node past a rail, the MOSFET model has no voltage limiting, the
       iterates turn NaN and ngspice retries from them. Delay stages,
       latch reset, keepers and wire estimates removed the nodes that
       started it so far (notes 4.9 and 4.10); the stops remain (open).
     - ``loop`` bench at tt, ss_cold and ff_hot and ``states`` bench at tt
       in the CI run (rows loop_tt, loop, loop_states).
   * - C2
     - 8 to 28 s of CPU a cycle: one conversion costs 0.7 to 2.2 CPU-hours.
     - blocks CI
     - Phase generator with two edge windows a cycle (166 transistors),
       trtol = 100 (design note 4.6).
     - ``loop`` bench prints cpu_s; ``make main`` times the conversion.
   * - C3
     - VBE1 does not settle at ss_cold at the end codes. Shown on the
       netlist of the first cut: dVBE 2390 uV (5.65 %) low at TA = 31,
       TB = 7 and 213 uV low at the main code.
     - blocks gain error and INL at end codes
     - A CTAT leg of its own in kulon_ref (VBEC) feeds the C_B lines, and
       the chopper and top-plate switches were widened (C5), so the
       transfer settles (design notes 5.1, 5.2, 6.1).
     - ``refload`` bench at every corner, row ref_load (0.1 %).
   * - C4
     - Off-switch leakage pulls VBE1 at ff_hot. Shown on the netlist of
       the first cut: dVBE 886 uV (1.34 %) low at every code.
     - blocks gain error at ff_hot
     - VBE1 and VBE8 now carry the same two DAC switches each; 31 uV
       (0.049 %) at ff_hot (design note 5.1).
     - ``refload`` bench at ff_hot, row ref_load.
   * - C5
     - Mid-rail transmission gates reach 260 to 400 kOhm at ss_cold.
       Shown with the real switches in the ota bench: worst phase margin
       22.4 deg and 7959 ppm of the phase 2 charge left at ss_cold.
     - blocks ota_pm at ss_cold
     - Choppers 2 um, top-plate switches 1 um: 67.5 deg and 2 ppm at
       ss_cold (design note 6.1).
     - ``ota`` bench with the real switches, rows ota_pm and ota_settle
       (100 ppm) at every corner.

3. Review of the phase generator rework
---------------------------------------

The gate-delay phase generator changes the timing of the plan: gaps of
about 3 ns instead of 33 ns, the decision held in the comparator's latch
instead of a flip-flop, and the strobe gated by RST. One reviewer who had no
part in the rework read it against the plan and ran short decks of the
generator with the comparator at tt and ss_cold. It found no case that
makes a count wrong; the rows below are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - P1
     - With RST released in phase 1, the strobe fires 0.4 ns after the
       release, on an integrator still shorted, so cycle 0 does not use the
       held decision as the bench comment claimed, and its C_A bottoms
       switch again in mid phase 1.
     - minor
     - RST is released in phase 2 again, and the claim was removed. BIT and
       the DAC share the first decision either way.
     - ``loop`` bench (RST at 20.25 clock periods).
   * - P2
     - With 12 reset cycles the count starts before the bias has settled:
       the bias bench reaches 1 % at 58.6 us (tt) and 63.5 us (ss_cold).
     - erodes count_err
     - 20 reset cycles (count from 80 us).
     - ``loop`` and ``states`` benches.
   * - P3
     - The phase bench drove Q 15 ns after CLK, after P1D, so a DAC line
       could pulse on the old decision unnoticed.
     - minor (bench)
     - Q now changes 8 ns after CLK, where kulon_comp decides at ss_cold.
     - ``phase`` bench (rows phase_decode, phase_gap, phase_early).
   * - P4
     - The generator draws 0.34 to 0.36 uA at ff_hot, over the plan's
       0.3 uA.
     - minor
     - Listed.
     - Pending (``phase-budget``).

4. Review of the delay-stage and latch rework
---------------------------------------------

The rework of design notes 4.9 and 4.10 changes how the phase generator
makes its delays and holds the chopper state. One reviewer who had no part
in it read the change against the plan and the ngspice source, and ran the
phase bench at ss_cold and a copy of its deck at ff_hot. It found no case
that makes a count wrong; the rows below are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - Q1
     - With RST high in phase 2 the master's gate drove the slave's reset
       level against the master's keeper: 5.1 uA at ss_cold, 7.1 uA at
       ff_hot, also while idle with the clock stopped low.
     - supply current in reset and idle
     - RST shuts the master's gate (NOR with P2B); 0.3 nA and 0.12 uA
       now (design note 4.10).
     - Operating point of the phase bench deck at ss_cold and ff_hot
       (hand run); no row yet.
   * - Q2
     - Time points forced after each clock edge add 60 to 250 points a
       cycle and can move a count that sits on a decision edge.
     - can time out loop rows
     - Kept: with the new cells, runs with them converted to the end at
       ss_cold and ff_hot (design note 4.1). The cost, about 30 % more CPU
       a cycle, is listed (loop-cpu).
     - ``loop`` bench prints cpu_s.
   * - Q3
     - The forced time points were written at four digits, 25 ps off the
       clock's own corners.
     - minor
     - Written at twelve digits now.
     - ``loop`` bench.
   * - Q4
     - The forced time points do not cover the RST release.
     - minor
     - None: the RST source's own corners place time points there.
     - ``loop`` and ``states`` benches.
   * - Q5
     - Design note 4.1 did not carry the diagnosis, and the pending list
       called the stop open without the runs of the change.
     - minor (docs)
     - Note 4.1 rewritten with the diagnosis and the runs; pending updated
       from the CI run.
     - ``signoff/pending``.
   * - Q6
     - The rework adds transistors and MIM loads, puts kulon_phase over the
       plan's 150 transistors, and the lead now spans 1.81 to 3.05 ns.
     - minor
     - Documents updated with the corner figures; the count is listed.
     - ``phase`` bench (rows phase_gap, phase_early); pending
       ``phase-budget``.
   * - Q7
     - The comparator's wire comment gave the wrong length, and Q and CHB
       had their wire counted in the cell and at the top level.
     - minor (comments)
     - Comment removed, the in-cell caps on Q and CHB dropped.
     - None needed.
   * - Q8
     - The keepers' L = 1 um gates can kick charge onto MA and SA at RST
       edges (not measured).
     - minor
     - None yet: the keepers are small (0.15 um wide) against 2 fF and
       the latch inputs; listed.
     - Pending (``Q8``).

5. Review of the CTAT leg, the reset of d and the switch sizes
--------------------------------------------------------------

Four changes alter the plan: kulon_ref gains a CTAT leg of its own
(VBEC) that feeds the C_B lines in place of VBE1; the decision latch of
kulon_phase holds d = 1 while RST is high; the OTA choppers and top-plate
switches are widened (C5); and the refload bench drives kulon_sc from bench
phases. One reviewer who had no part in them read them against the plan
and ran decks of its own at tt, ss_cold and ff_hot. Checks that found
nothing: the switch resistances at ss_cold and ff_hot, the off leakage of
the 2 um choppers (6.6 pA at ff_hot), the load on CH and CHB against the
phase bench (19.3 fF), the reference under load once started (at most
22 uV of dVBE at ss_cold in both polarities), the CTAT term in
loop::balance and the tc bench, VBEC in the extracted core and its coupling
to VBE1 and VBE8 (2.6 and 1.8 fF), the supply current of the leg, and the
planted layout fault against the present script.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - F1
     - With 16 reset cycles the refload bench read the loaded core while it
       was still starting at ss_cold (extracted core): VBE1 settles near
       73 us, inside the count, so end_minus read 91.5 % and end_plus
       stopped at 81.1 us. With 32 reset cycles all three decks ran and
       gave at most 22 uV.
     - blocks a row (ref_load at ss_cold)
     - 32 reset cycles in the refload bench (250 to 280 s of CPU a deck).
     - ``refload`` bench at ss_cold, row ref_load.
   * - F2
     - With d held at 1 in reset, a release of RST inside phase 2 flips d
       while P2 is high: the DAC and bank lines swap 0.5 ns after the
       integrator is let go and put one reference step on C_I before the
       first counted cycle (up to one count). The loop benches released
       RST in the middle of phase 2.
     - erodes a figure (count_err, model_agree)
     - RST is released with the rise of CLK. rtl/kulon_ctrl.sv does so
       from a flip-flop, and the loop, states, refload and phase benches
       release it 2 ns after the rise. The phase bench checks in every
       cycle that no DAC or bank line moves while P2 is high (design note
       8.7).
     - ``logic`` bench; ``phase`` bench, row phase_decode, every corner.
   * - F3
     - scripts/phases.tcl had the POL sense of the bank lines inverted
       against kulon_phase (B1 = POL ? R1 : R2), and its test locked the
       wrong sense in. The worst of both polarities was unaffected; the
       per-case figures were swapped.
     - minor
     - Decode corrected; the test now checks that B1 follows the DAC line
       that kulon_phase gives it.
     - ``tests/test_phases.tcl``.
   * - F4
     - Alternating decisions never kick VBEC before the end of phase 1;
       constant ones, near a full-scale input, kick it in both phases.
       At ss_cold this moved the phase 1 dVBE error from 0.3 to 6.2 uV.
     - minor
     - The refload decisions come in runs (1 1 1 1 0 0 0 0).
     - ``refload`` bench.


6. Review of the integrator and its chopper
-------------------------------------------

The review of the second landing found that the integrator lost part of
its state at every chopper flip. Rows D1 to D4 are its findings. The
fix moves the output chopper to the fold nodes inside kulon_ota, makes
the chopper lines break before make, and takes the flip rate from a new
pin CHOP that the controller toggles every 8 cycles (f_S/16). One
reviewer who had no part in the change read it against the
specification before it was built and ran operating points of the
changed OTA core at tt, ss_cold and ff_hot and the phase generator under
the phase bench's stimulus; rows E1 to E5 are its findings. Checks that
found nothing: fold-switch drop (0.18 to 0.28 mV) and fold-source
headroom at every corner, off leakage of the fold switches (0.16 pA at
ff_hot), charge exchanged by the input gates at a flip (2.7e-5 to 5.1e-5
of the state, hand estimate from the gate overlap and the cascode gain),
the fold-node pole (about 1 degree at the crossover), the CMFB dip at a
flip (1 to 3 mV), reset and start-up of the chopper latch, and equal
cycles in each chopper state over every whole number of 16 cycles.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - D1
     - The output chopper between the OTA outputs and INTP/INTN
       charge-shared about 91 fF with about 94 fF at every flip. The hold
       deck on that netlist lost 3.5 % (tt), 3.3 % (ss_cold) and 4.0 %
       (ff_hot) of the state per flip, so the loop leaked: whole
       conversions read 20 mV 2.5 to 4.1 % low once corrected by their
       residue.
     - blocks gain_error, inl, dr, offset_cal
     - The output chopper sits at the fold nodes, between the input pair
       and the PMOS cascodes (four PMOS); OUTP and OUTN stay on C_I. The
       flip is let through only at the end of phase 1 (design note 7.1).
     - ``hold`` bench, rows hold_state and hold_level, every corner.
   * - D2
     - CH = drv(CHB): for one driver delay at every flip all four
       devices of a chopper conducted.
     - degrades D1
     - Four lines from a cross-coupled NOR pair; each set's NMOS line,
       driven last, gates the other set's NOR.
     - ``phase`` bench, row chop_overlap, every corner.
   * - D3
     - The 2-count rows pass gain errors of about 4 %, and the state runs
       at zero input read balanced inside a dead zone.
     - blocks the evidence for the model rows
     - The loop bench prints the count corrected by its final residue
       against the balance; the states bench adds a 0.5 mV input and
       prints each case's residue-corrected error. The loop bench then
       runs the loop model on the same pin voltage with the corner's
       block parameters and compares the two bit streams cycle by cycle.
     - ``loop`` bench, rows loop_residue (0.1 count) and model_agree,
       agree_bits_differ and agree_first_cycle, every corner;
       ``states`` bench, resid_small.
   * - D4
     - The fixed code nearest 3500 ppm/C spends about 0.34 % of gain
       error on the curvature of dVBE.
     - degrades gain-error margin
     - The model bench scans every code on the model's charge balance
       over -40 to 85 C and prints the best; the fixed code is that
       code, TA = 31, TB = 1, POL = 0 (design note 8.2).
     - ``model`` bench, code_best against code_fixed and the gain error
       at each temperature, every corner.
   * - E1
     - The hold row measures the output voltage, which on a floating
       summing node also moves by twice the OTA offset at a flip, with no
       charge lost; with mismatch the row would fail on a sound circuit,
       and at nominal it cannot see mismatched injection (about 30 aC a
       flip, hand estimate).
     - degrades the evidence
     - The row runs at nominal, where the offset is near zero, and over a
       whole cycle without transfer, so it holds the part that scales
       with the state. A charge per flip that does not scale with the
       state is an offset, which calibration removes and the offset
       bench reports.
     - ``hold`` bench; ``offset`` bench.
   * - E2
     - With CHOP changing on the rise of CLK the proposed flip came
       before P2E had fallen (0.75 ns at tt) and during the strobe.
     - minor
     - The flip is taken only between the fall of CLK and the fall of P1.
       A flip 15 ns into phase 1, tried first, still lost 2.5 % at tt
       (design note 7.1).
     - ``phase`` bench, row chop_window; ``hold`` bench.
   * - E3
     - CHOP toggles during a conversion and comes from the controller, so
       the loop bench's source stands in for logic that acts during the
       run.
     - degrades conformance
     - Not changed: a divide-by-16 in kulon_phase adds 60 to 80
       transistors to the cell that dominates the loop's CPU time. The
       loop bench drives CHOP as the controller will (2 ns after the CLK
       edge, 1 kOhm, 5 ns edges); the controller's own bench checks its
       CHOP sequence. Running the controller in the loop is listed.
     - pending ``loop-controller``.
   * - E4
     - Mid-rail crossings are not where the chopper devices conduct: the
       fold PMOS conduct up to a gate voltage of 0.87 V at ff_hot.
     - minor
     - The phase bench takes a set as conducting from the moment any of
       its lines leaves its off rail by 10 % of VDD, and as off only when
       every line is within 10 % of it.
     - ``phase`` bench, rows chop_overlap and chop_window.
   * - E5
     - The proposal named the new cascode-source nodes YP and YN, which
       are the sink drains of kulon_ota.
     - minor
     - The nodes are ZP and ZN.
     - ``ota`` bench.

The chopper window was moved to the end of phase 1 after that review
(design note 7.1). A second reviewer who had no part in the change read
the final kulon_phase, kulon_ota, kulon_sc and the phase and hold benches,
by hand and without simulation; rows G1 to G3 are its findings. It found
sound: the latch cannot hold both sets on with its enables low, one
window a cycle at most and none in reset or with the clock stopped, a
commit of about 0.5 ns against a window of 1.6 to 2.4 ns, RST forcing
set a against CHOP, and a leak of about 0.016 count a conversion at the
measured hold figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - G1
     - chop_window measures the start of the flip against P1E, which
       protects nothing for the summing nodes; the close of the window
       (P1 and the strobe falling, the enable falling before the latch
       has taken the new state) had no figure.
     - minor (evidence)
     - The phase bench prints chop_close_ns, the smaller of the old set's
       NMOS line off before P1 falls and the new set's NMOS line past
       mid-rail before the enable falls; row of at least 0.3 ns.
     - ``phase`` bench, row chop_close, every corner.
   * - G2
     - CHOP had no timing rule against the fall of CLK: a change inside
       the window releases the latch with both inputs set.
     - minor
     - The rule is stated with the pins: CHOP changes only within 1 us
       after a rising edge of CLK and is stable until 10 ns after the
       next falling edge. flow/constraint.sdc holds every controller
       output to 1 us after the rise of CLK.
     - README section 1; rtl/kulon_ctrl.sv drives CHOP from a flip-flop
       on the rise of CLK, and the ``logic`` bench (row logic_bench)
       checks every CHOP change against both edges.
   * - G3
     - The bench phases of the hold, ota, offset and refload benches are
       not kulon_phase's timing: slower chopper edges, wider gaps, and
       two different edge tables in ``scripts/offset.tcl`` and
       ``scripts/phases.tcl``.
     - minor (evidence)
     - Not changed yet: the loss at a flip is set by the OTA input
       difference at the break, which is quiet in every bench. Listed.
     - pending ``bench-phases``.


7. Review of the loop model
---------------------------

One reviewer who had no part in the model read model/kulon_loop.sv, its
job bench, scripts/model.tcl and the model, loop and offset benches
against kulon_sc, kulon_ota, kulon_phase and the plan's definitions, ran
the model bench at tt and ff_hot, and reran the bench's own job files in
Icarus with one parameter changed at a time. Rows H1 to H8 are its
findings. It found sound: the signs of the input, SLC, the decision and
POL through the DAC and bank decode (noiseless counts within 0.45 of the
balance at five codes in both SLC states), the finite-gain charge
update, the reset state, the first counted decision against the loop
bench and the controller, the chopper instants, the calibration
arithmetic against the controller's, the gain-error and DR procedures
against their definitions, the kT/C and OTA noise factors, the fixed
code against the best code, and the planted cascode fault (INL
0.0109 to 0.399 %FS).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - H1
     - offset_cal could not fail. The model chopped the whole OTA offset,
       and the 16 conversions about zero alternated SLC, which cancels
       any static offset in their mean: with a 500 uV static offset the
       row read 0.00 uV with and without calibration.
     - blocks the row
     - The model has a static offset behind the choppers beside the
       chopped one. The offset bench runs the sample's offset once as
       chopped and once as static, reads each SLC state's mean on its own,
       and prints the worst, with the same reading uncalibrated beside it.
     - ``offset`` bench, rows offset_cal, offset_uncal_model_uv.
   * - H2
     - The reference noise was 4 times too large in power: the two sides
       see dVBE with opposite signs, C_A (n1 + n2) against 2 C_S.
     - degrades dr
     - v2 (C_A / C_S)^2 / 2 (design note 8.5).
     - ``tests/test_model.tcl``, noise_ref.
   * - H3
     - The agreement run added the model's noise, while devices are
       silent in an ngspice transient: 12 bits differed at tt from
       cycle 22 with the same count.
     - degrades the evidence
     - The agreement run is quiet.
     - ``loop`` bench, agree_bits_differ.
   * - H4
     - The agreement ran at TA = 16, TB = 0 while every figure is at the
       fixed code, and the model's top-plate capacitance left out the
       unselected units and the top-plate wire (464 fF against 619 fF).
     - degrades the evidence
     - Every unit and the wire are on the island in the model. The loop
       bench converts at the fixed code (design note 8.2).
     - ``loop`` bench, rows loop_tt, loop and model_agree.
   * - H5
     - The model's OTA gain comes from the OTA alone with ideal DC
       feedback: 77.9 dB at ff_hot, against 74.7 dB in the ota bench with
       the switches of kulon_sc.
     - minor
     - Not changed: rerun at 74.7 dB the DR moved from 70.68 to 70.61 dB
       and INL stayed within its noise. Listed in design note 8.1.
     - ``model`` bench, a0_db.
   * - H6
     - INL runs over +-2.5 A at the corner's temperature and divides by
       2.5 A; the plan wrote +-40 mV divided by 50 mV.
     - minor
     - Kept: the specification's full scale is +-2.5 A, fixed in
       amperes; the datasheet states the span.
     - ``model`` bench, inl.
   * - H7
     - The model ignores the pins under CAL by construction, so the
       offset bench's different shunt currents in the two calibration
       halves prove nothing about the pins.
     - minor (evidence)
     - The bench says so; the transistor evidence is the states bench's
       CAL cases with 40 mV on the shunt.
     - ``states`` bench, cal_slc0 and cal_slc1.
   * - H8
     - The parameter loader counted lines, not names: a file with dvbe
       twice and no vbec loaded with VBEC at zero; a trailing field was
       taken.
     - minor
     - The loader stops on a repeated name, an extra field, an unknown
       name or a missing one.
     - ``tests/test_model.tcl``, params_duplicate, params_extra,
       params_garbled, params_missing, params_unknown.
