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
     - ``states`` bench cases ctat_minus and ctat_plus (TB = 7, both POL)
       at tt; the deck printing min and max of M at ss_cold and ff_hot is
       not written yet (pending R2).
   * - R3
     - Dynamic range at 85 C misses 70 dB when the full scale follows the
       C_A code and OTA and reference noise are left out.
     - blocks dr
     - C_S and C_A are one array design on one code (k_s = 1), so the full
       scale equals V_REF at every code.
     - ``model`` bench (dr_db, fs_mod_mv): not built yet, pending.
   * - R4
     - Magic's npn generator gives GDS that the kit's deck refuses.
     - blocks layout
     - Take the kit's npn13G2 cells from its GDS library.
     - Layout of the core: not built yet, pending.
   * - R5
     - The gain-error budget lacked the curvature of dVBE - VBE/lambda and a
       single conversion's quantisation.
     - erodes gain error
     - Gain points are means of 16 stepped conversions; curvature has its
       own budget line.
     - ``model`` bench and the gain-error script tests: not built yet,
       pending.
   * - R6
     - CAL bridging the pins stores the shunt current of the calibration
       as offset.
     - blocks offset in use
     - CAL opens both pin switches and ties both C_S bottoms to VINN
       (``kulon_phase`` decode of EPP, EPN, ENP, ENN).
     - ``states`` bench cases cal_slc0 and cal_slc1 with 40 mV at the pins
       (balanced count expected); the offset bench with current in the
       shunt is not built yet.
   * - R7
     - The 256-cycle transistor loop may outlast the run limit.
     - can time out loop rows
     - 16 cycles timed first (about 8 s of CPU a cycle); only the needed
       nodes saved; the state cases run in parallel processes at tt only.
       The phase logic has 212 transistors, over the budget (pending).
     - ``loop`` bench prints cpu_s; 16 cycles at tt took 309 s of CPU, so
       a 256-cycle conversion needs about 36 min (pending loop-cpu).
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
     - Mirror devices sized for low VT mismatch; a seeded temperature run of
       the core and its share of the gain error wait for the model.
     - Not built yet, pending (``kulon:S2``).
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
