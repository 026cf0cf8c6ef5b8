.. ---------------------------------------------------------------------------
.. design_notes.rst  Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Design notes
============

Each entry is a failure met while designing, with its cause and the fix
that is now in the netlist or bench. Figures are from schematic
simulations in ngspice with the kit's models.

1. Bias generator
-----------------

1.1 NMOS start-up injector leaked and could not start
    An NMOS from PB to VB with its gate on PBC leaked 17.7 nA at ff_hot,
    because PBC sits only 0.19 V above VB and the thin-oxide threshold is
    0.1 to 0.2 V there. At ss_cold the same device, working as a source
    follower, lifted VB to only 0.52 V and the loop stayed in its zero
    state. The injector is now a PMOS from VDDA.

1.2 NMOS sense of the start-up gate drew current in operation
    An NMOS pulling the start-up gate down (gate on PB or PBC, source on
    VB) drew 71 nA (8 nA with the gate on PBC) at ff_hot, where a narrow
    thin-oxide NMOS has a threshold near 0.08 V. The sense is now an
    npn13G2 (base on PB, emitter on VB), which its VBE margin keeps off once
    the loop runs. The leg then draws 0.42 nA at ff_hot and 6 pA at tt.

1.3 Single npn start-up could not start at 1.14 V
    An npn with its base on PBC and its emitter on VB needs PBC near two
    VBE (about 1.3 V at -40 C), which a 1.14 V supply cannot give. Fixed
    with the npn sense and PMOS injector of 1.1 and 1.2.

1.4 Dead-state start with .ic and uic stopped at the first time point
    The OSDI MOS models ignore node initial conditions under uic, and the
    forward-biased start-up junction then ended the run with "timestep too
    small". The bias bench now runs one transient without uic: the
    operating point holds the dead-state copy's .ic, and the other copy's
    supply starts at 0 V, so all its nodes start at 0 V.

1.5 First planted fault was not caught
    The first version of the no-start-up fault opened only the injector
    PMOS. The npn sense's base-emitter path then started the loop at tt in
    114 us, inside the limit. The fault now opens the whole output of the
    leg.

2. OTA
------

2.1 PMOS-input folded cascode gave 51 dB
    The NMOS sinks and cascodes of a PMOS-input fold run at 0.5 uA, where
    the kit's thin-oxide NMOS shows an Early voltage of only 1 to 2 V at any
    length. The OTA now has an NMOS input pair with PMOS fold sources, and
    NMOS devices only on the 100 nA output branch, with long channels.

2.2 CMFB on the NMOS sinks starved the output branch at ss_cold
    With the CMFB acting on the sinks, the fold current (PMOS mirror) fell
    to the pair current (NMOS mirror) at ss_cold. The CMFB now drives part
    of the PMOS fold sources instead.

2.3 Mirror ratios by width gave a 28 % high tail at ss_cold
    Ratios made by scaling W (0.3 um against 2.1 um) track poorly across
    corners. Every ratio is now a number of fingers of one unit device.

2.4 OTA bench: floating CMFB plates at the first time point
    With every CMFB switch open at t = 0 the refresh plates floated, Newton
    failed, and ngspice's transient fallback left the DC paths of the loop
    break open, giving a wrong common mode. The bench transient now starts in
    phi1.

2.5 OTA bench: huge loop-break inductors stalled the transient
    Inductors of 1e15 H stalled the first time steps at ss_cold. The
    transient uses 1 H and only the AC runs use 1e15 H.

2.6 OTA bench: phase reference taken too low in frequency
    The CMFB sense capacitors leak below about 100 Hz, so a phase reference
    at 10 Hz was wrong. The margin is taken from the principal phase at the
    crossover, searched above 1 kHz.

2.7 OTA bench: ngspice control-language traps
    Comparisons on the complex frequency vector return 0 (real() is
    needed), ">" is output redirection (gt is used), and vectors made after
    the transient are lost once the AC plots exist (those figures are
    printed straight after the transient).

2.8 First CMFB fault crashed the bench instead of failing the row
    The margin search found no crossover under the fault. The ends of the
    search window are now forced, so a crossover is always found and a
    latched loop prints -180 degrees.

3. Comparator
-------------

3.1 NAND latch on the StrongARM outputs gave hysteresis
    A NAND set-reset latch directly on the StrongARM outputs loaded the two
    sides unequally, depending on its state: the comparator flipped at
    +2.0 mV going up and -1.7 mV going down. Inverter buffers now separate
    the StrongARM from a NOR latch.

3.2 Comparator bench resolution limited by the integration error
    At reltol = 1e-4, decisions within about 1 mV came out wrong depending
    on the time step. The comp bench runs at reltol = 1e-5, where decisions
    at 20 uV are right. The loop bench runs at 1e-4, so its comparator
    decides as if it had about 1 mV of noise, which a first-order loop
    absorbs.

3.3 Leakage at 85 C
    Longer thin-oxide NMOS leak more than minimum-length ones (L = 0.3 um
    about 5 times L = 0.13 um), and minimum-length PMOS about 4 times more
    than L = 0.2 um. The tail is now at L = 0.13 um and every PMOS at
    L >= 0.2 um; the comparator draws 0.038 uA at ff_hot.

3.4 Offset of the first sizing
    Input pair W = 2 um, L = 0.5 um and latch L = 0.13 um gave a sigma of
    4.6 mV over mismatch seeds. Input W = 4 um, L = 1 um and latch
    L = 0.4 um give 3.7 mV.

4. Phase generator and the whole loop
-------------------------------------

4.1 Whole-loop transient stops with "timestep too small" (closed by 7.2)
    Transient runs of kulon_adc stop with "timestep too small" at a clock
    edge, naming the first npn13G2 in instance order. The cause was traced
    with a wrapper around the kit's compiled MOSFET and resistor models,
    built outside the repository for this diagnosis only: it called the
    models unchanged and logged the node voltages that each Newton
    iteration handed to them. At every stop examined (ss_cold at 13.69 us,
    tt at 130.9 us, ff_hot at 91.8 and 136.7 us, state runs at 80.1 and
    82.0 us) the first iteration of one time step put a small logic node
    of the phase generator or comparator one to several volts past a rail,
    PSP103 as compiled for ngspice has no voltage limiting, and within
    about 30 iterations the iterates ran to 1e11 V and then to NaN. ngspice
    does not restore the solution after a failed Newton attempt, and the
    compiled models read it, so every retry at every smaller step starts
    from NaN and fails. A second wrapper that handed the compiled models
    the last accepted solution on each retry did not recover the run: the
    first solve of each retry still came out NaN, so some other state
    also carries the failed attempt (not traced further). The npn13G2 in
    the message is only the
    last device that reported non-convergence before the NaN and plays no
    part. This accounts for the earlier observations: tolerance, step and
    solver settings only moved the first divergent step (reltol 1e-5 let
    the conversion at tt reach 826.2 us, make loop-fine, outside CI).
    The nodes that started the divergence, and the changes made:

    * V1 and DV, outputs of the L = 4 um slow stages, coupled past the
      rails by their input edge (V1 at 1.51 V with VDDA at 1.2 V at an
      accepted point). The delay stages are now current-starved (4.9).
    * MA, MAK, SA and SAK, the chopper latches, while the supply ramped
      at ss_cold (VDDA near 0.55 V) and while both transmission gates of
      a latch were half on at a phase edge. Both latches are now reset by
      RST and held by weak keepers (4.10).
    * SET, RESET and Q of the comparator latch at its decision, and the
      latch nodes above: 2 fF wire estimates now load such nodes.
    * The loop deck places time points 1 ns apart in the 30 ns after each
      clock edge (source Vstep, connected to nothing of the IP), so that
      no step crosses a logic edge whole. With the earlier cells it alone
      did not help (stops at 130.9 us at tt, 148.4 us at ss_cold, 160.2 us
      at ff_hot); with the new cells it is kept. Full runs with it took
      11.7 s (ff_hot) and 12.1 s (ss_cold) of CPU a cycle, against about
      9 s at tt without it (4.6).

    With all of these, runs of the loop bench through signoff sim
    converted to the end at ss_cold (count 188, count_err 0.71,
    1.51 uA, 3343 s of CPU) and ff_hot (count 166, count_err 1.12,
    2.92 uA, 3239 s), and the two CAL state runs at tt converted to their
    balance (32 of 64). The main conversion at tt still stopped, at
    95.7 us, and three state runs at 80.1 to 189.5 us. These runs used
    the cells just before two later changes: the gate of 4.10 that shuts
    the master latch in reset, and the removal of the in-cell wire
    estimates on Q and CHB, which the top level already carries. So the
    stops are fewer but not removed: one divergence ends a run. In the
    CI run of the previous tree, whose circuits and decks are those of
    this one, the main conversion at tt ran without a stop to 1072.3 us
    of 1082 us, where the bench's 50-minute limit ended it; ss_cold
    stopped in the supply ramp at 4.59 us (4.10), ff_hot at
    109.4 us, and of the state runs only ctat_plus stopped, at 87.9 us.
    The present tree's CI run repeats these runs step for step (ngspice is
    deterministic), but each run took 15 to 24 % more CPU, and with a
    55-minute limit the conversion at tt reached 1002.8 us. This is the
    third recorded attempt at loop_tt: the row stays open, now for the
    CPU time of the conversion (loop-cpu). With the numerics of 7.2 the
    conversion runs to the end at every corner (7.4).

4.2 Phase generator with slow delays
    The first phase generator (156 transistors) set its delays with slow
    ramps of long-channel PMOS on MIM capacitors; the second (212
    transistors) used four-stage chains of L = 5 um inverters with 33 ns
    gaps. Both met the phase bench, but in the loop their slow, spread-out
    edges made six separate edge windows a cycle with many rejected time
    points, and 24 s of CPU a cycle. The generator is now static CMOS timed
    by gate delays alone (148 transistors): two L = 2 um stages set the
    non-overlap and the lead of the top-plate phases (about 2.7 ns at every
    corner), two L = 4 um stages give the comparator 13 ns before the DAC
    lines switch, and the chopper toggle is a latch pair clocked by the two
    phases. Every edge of a clock edge now lies within about 20 ns of it.

4.3 Flip-flop race at ff_hot
    The chopper toggle flip-flop of the second generator toggled on both
    clock edges at ff_hot, because the skew between CK and CKB left master
    and slave open together. The toggle is now a master latch open in
    phase 2 and a slave latch open in phase 1, which never overlap.

4.4 Phase generator current
    The generator of 4.2 drew 0.32 uA at tt and 0.64 uA at ff_hot. The
    present one draws 0.20 uA at tt, 0.18 uA at ss_cold and 0.36 uA at
    ff_hot (phase bench), so ff_hot stays above the plan's 0.3 uA.

4.5 Decision polarity inverted
    The first 16-cycle run counted no ones: the integrating capacitor gained
    the same sign of charge from input and reference every cycle. The
    summing plate of C_I gains C (V_phi2 - V_phi1) from each branch, the
    opposite of the sign assumed for the comparator inputs, so the loop had
    positive feedback. The comparator now takes INTN on its plus input, and
    the residue readout of scripts/kulon.tcl uses the same sign (its tests
    were changed with it).

4.6 Cost of the whole loop
    With the generator of 4.2 a cycle took 3190 Newton iterations (670
    accepted and 276 rejected points) over 511 PSP devices: 24 s of CPU.
    With the present generator it takes 2210 iterations (415 accepted, 147
    rejected) over 445 devices, and about 1340 at trtol = 100 (the count
    rests on settled charge, which gear integration conserves at any step).
    These are 16-cycle runs at tt after 10 reset cycles with a 40 ns
    maximum step. The loop deck holds the step to 20 ns (4.1), which adds
    points in the quiet part of each cycle.

4.7 Balanced comparator in the phase bench
    The phase bench stopped at a clock edge with "timestep too small" while
    its comparator load had both inputs on one common-mode source. With 1 mV
    between the inputs it runs through; the load now has it. In the loop
    the strobe is gated off while RST holds the integrator at zero, which
    saves the regeneration current of useless decisions.

4.8 Operating point of the phase bench at ss_cold
    With the present generator the operating point at ss_cold failed in
    the latch formed by the two non-overlap gates, while every subset of
    the generator converged. CLK starts low, so the bench gives the
    solver the phase 2 state as a hint (.nodeset).

4.9 Long-channel delay stages drove their outputs past the rails
    The L = 2 um lag stages and L = 4 um slow stages had gate charges of
    several fF against a few fF on their outputs, so each input edge
    coupled into the output before the stage turned. V1 reached 1.51 V
    with VDDA at 1.2 V, and F1D dipped to -0.17 V. Every delay stage is now
    a current-starved inverter: a minimum-length switching pair, always-on
    long devices that set the ramp current, and a MIM load. The slow stages
    starve only the edge that must be late. The phase bench gives a gap of
    2.25 to 3.75 ns, a top-plate lead of 1.81 to 3.05 ns and P1D 11.6 to
    18.9 ns after CLK over the three corners (schematic).

4.10 Latches left free while the supply ramps
    During the supply ramp the phase lines sit near mid-rail, and the
    master latch of the chopper toggle, which RST did not reach, formed a
    free loop through two half-on transmission gates. At ss_cold the loop
    transient stopped in it at VDDA near 0.55 V. Both latches now take RST
    through a NOR, and a weak keeper replaces the clocked feedback gate,
    so no clocked gate fights the loop at a phase edge. The slave takes
    the master through a full inverter, because two keepers joined by the
    slave's gate only share charge. RST also shuts the master's gate:
    without that, the slave's reset level fought the master's keeper in
    every phase 2 of reset, and the generator drew 5.1 uA at ss_cold and
    7.1 uA at ff_hot with RST high in phase 2 (phase bench deck). With the
    gate shut it draws 0.3 nA and 0.12 uA there (operating points). The
    generator has 166 transistors, 16 more than before (phase-budget).

    With the chopper latches reset, the CI run of this tree still stopped
    in the ss_cold supply ramp, at 4.59 us: the DAC and bank selects
    follow D and DB from the comparator's set-reset latch, which nothing
    sets while the strobe is held off, and the lines they switch ran away
    first. Holding DB low in RST through a NOR fixes the selects until the
    first decision; a copy of that deck with the change ran through the
    ramp and the first seven clock cycles. The NOR (Xq1) is now in the
    netlist, and the phase bench meets its rows at every corner with it
    (signoff sim, phase bench: gap 2.25 to 3.75 ns, lead 1.81 to
    3.05 ns, schematic). The generator has 168 transistors.

5. Reference core under load and its layout
-------------------------------------------

5.1 The C_B lines pulled VBE1 and unbalanced the leakage
    The C_B bank lines swing from ground to V_BE every phase into up to
    74 fF, and they took V_BE from VBE1, so the node that sets dVBE was
    kicked by a charge much larger than its own. VBE1 also carried 13 off
    switches against 4 on VBE8. The refload bench (bench phases, kulon_sc
    loaded by kulon_ota and kulon_comp, against an unloaded copy of the
    core in the same deck) gave, on the netlist of that time, a dVBE
    2390 uV low at the end code (TA = 31, TB = 7, 5.65 %) and 213 uV low
    at the main code at ss_cold, and 886 uV low (1.34 %) at every code at
    ff_hot from off-switch leakage (signoff sim, refload bench,
    schematic). kulon_ref now has a CTAT leg of its own (a third mirror
    leg and a single npn, VBEC) that feeds only the C_B lines, so VBE1
    and VBE8 each carry the same two DAC switches. The same bench then
    gave 31 uV (0.049 %) at ff_hot and 427 uV (end code) and 176 uV
    (main code) at ss_cold. The leg adds about 60 to 110 nA of supply
    current.

5.2 What was left at ss_cold was the phase 2 transfer
    In the refload run at ss_cold the dVBE error decayed in phase 2 with a
    time constant of about 0.45 us, against about 80 ns for the npn and
    the C_A array alone. The charge transfer itself was slow there: the
    bottoms follow the top plates, which reach the virtual ground through
    the chopper and top-plate transmission gates, near 300 kOhm each at
    ss_cold (design review C5, note 6.1). With the wider switches of 6.1
    the time constant is about 0.25 us, and the error read 10 ns before
    the DAC lines open is what the refload bench prints.

5.3 Loaded-reference runs through the whole loop stopped
    The first refload bench ran kulon_adc with its own phase generator and
    comparator for 16 reset and 4 counted cycles. Four of its six runs at
    ss_cold stopped with "timestep too small" (63.5 us, at the fall of
    RST, and 74.2 us, at a clock edge), as the whole loop does (4.1). The
    bench now drives kulon_sc and kulon_ota from bench phase sources (2 ns
    edges through 2 kOhm) in the order and with the gaps of kulon_phase,
    and feeds d from a fixed pattern. It runs without a stop.

5.4 Bench phase sources above an unpowered supply
    Inverted phase lines that start at VDD while the supply ramps from
    zero drove gates and junctions of an unpowered circuit, and the
    operating point failed (singular matrix at the PTAT resistor string).
    Every bench phase line now follows the supply ramp and starts to
    switch once it has ended.

5.5 Layout of the core
    * Stacked vias from Metal1 to Metal3 or from Metal2 to Metal4 left
      0.3 um pads on the middle metal (0.09 um2, under the 0.144 um2
      minimum area) at four places. The middle metal gets 0.4 um pads.
    * LVS refuses the schematic's wire-estimate capacitors as ideal
      elements. They are removed from kulon_bias and kulon_ref, whose
      extracted capacitance now stands in for them (277 fF in kulon_bias,
      95 fF in kulon_ref).
    * Magic writes no EXTBlock over rppd. The script gives it as a cell
      property covering the resistor and 0.2 um around it, as the kit's
      own rppd cell has.
    * A via pad on a contact of a W = 0.3 um device came within 0.15 um
      of its gate contact (Metal1 spacing). Metal1 now leaves the contact
      outward before the via is placed.
    * Magic exits with status 0 after a Tcl error, so the script runs its
      body under catch and exits with status 1 itself.

5.6 Extracted npn carry self-heating (open)
    The schematic gives every npn13G2 selft=0, but the extracted core
    names each device with nx only, so the card's default self-heating
    (selft=1) is simulated on the drawn core. Each npn dissipates under
    0.1 uW (under 1 mK), and the bias bench gives currents within 0.01 %
    of the schematic's. Three runs at ss_cold stopped with "timestep too
    small" naming an npn of the bias (refload at 81.1 and 88.0 us, the
    loop at 79.1 us, where RST fell). Two refload decks ran to the end
    with selft=0 added in a copy, but with 32 reset cycles they also ran
    to the end with self-heating (design review F1), so the self-heating
    is not shown to cause the stops. The extraction cannot carry the
    parameter, so the difference is listed (npn-selft).

5.7 Whole-loop runs on the extracted core stopped after the reset (closed by 7.2)
    In the first CI run of this tree, the loop bench stopped with
    "timestep too small" 4.0 us after RST fell at ss_cold (84.1 us) and
    2.0 us after at ff_hot (82.0 us), the slc state run at tt 7.8 us after,
    and the main conversion at tt at 355.5 us; the other four state runs
    converted (ctat_minus, ctat_plus, cal_slc0 and cal_slc1, within 0.93
    counts of their balance). The previous tree, with the schematic core,
    the narrow switches and no CTAT leg, ran the ff_hot conversion to
    109.4 us and the main one at tt to 1002.8 us without a stop. A copy of the ff_hot deck with selft=0 on
    the extracted npn stopped as well, at 89.9 us, so the self-heating
    alone does not explain it. The stop is of the kind of note 4.1; it is
    not traced further here.

6. Switches and offset
----------------------

6.1 Mid-rail transmission gates at ss_cold
    The OTA choppers and top-plate switches were 0.3/0.13 um transmission
    gates. At ss_cold VCMI sits at 0.58 V, where such a gate has 263 to
    403 kOhm (80 kOhm at 0.50 V, 27 kOhm at tt). The ota bench modelled
    them as 10 to 15 kOhm resistors; with the real devices in the loop
    the worst phase margin at ss_cold fell to 22.4 deg and 0.8 % of the
    phase 2 charge (7959 ppm) was still moving at the end of phase 2
    (signoff sim, ota bench, schematic). The choppers are now 2 um wide
    and the top-plate switches 1 um: 67.5 deg and 2 ppm at ss_cold,
    70.0 deg and 0.9 ppm at tt, 70.6 deg and 11 ppm at ff_hot, where
    11 ppm is the bench's own floor at reltol 1e-4. The reset T-switch
    stays at 0.3 um: wider, it cost 0.8 dB of OTA gain at ff_hot and gave
    no margin. The OTA gain at ff_hot is now 73.3 dB (76.1 dB before),
    which gate leakage of the wider switches explains; a 3 um chopper
    with L = 0.2 um was worse (68.7 dB).

6.2 The ota bench with the real switches
    Snapshots that held the whole kulon_sc made each ota run take more
    than 15 minutes, and node M, floating in phase 2, failed the
    operating point. The bench now holds copies of the switches only,
    with their widths as parameters that must follow kulon_sc, and runs
    the whole kulon_sc in one settling transient. It takes about
    4 minutes a corner.

6.3 The OTA chopper flipped during the strobe (closed by 7.1)
    CH flips 6.5 ns after CLK in kulon_phase at tt, 0.5 ns after the
    strobe and 0.3 ns after P1E, while the OTA still recovers from the
    comparator's kick and the phase edges, so charge held on the OTA
    inputs moves between the summing nodes. The offset bench gives an
    offset before calibration of 426 uV (sigma of 16 samples, tt); in a
    diagnostic run with the flip 300 ns after the strobe, sample 14 went
    from 174 to 24 uV. The flip now falls at the end of phase 1 (7.1).

6.4 Offset bench
    * With kulon_sc attached the bias found no running operating point
      and the OTA's common-mode feedback node had no DC path. The bench
      solves the bias and reference core alone first and seeds the whole
      deck with their voltages.
    * A DAC pattern that the comparator does not follow gave drifts that
      depend on the pattern (a 200 uV input read 24 to 50 % high). The
      bench runs the pattern the loop itself holds at zero input and
      checks that the comparator's decisions follow it.
    * A 200 uV input applied to one sample reads 196.5 uV.


7. Integrator and chopper
-------------------------

7.1 The integrator lost part of its state at every chopper flip
    The output chopper sat between the OTA outputs and INTP/INTN, and
    CH was a driven copy of CHB. At a flip the OTA output nodes (about
    91 fF) charge-shared with the integrator outputs (about 94 fF), and
    for one driver delay all four devices of each chopper conducted. The
    hold bench (OTA, kulon_sc and kulon_comp, bench phases, the flip
    6.5 ns after CLK) kept 0.965 (tt), 0.967 (ss_cold) and 0.960
    (ff_hot) of the state across phase 1 on that netlist (signoff sim,
    hold bench, schematic, tree a4008fc).

    The output chopper now sits at the fold nodes inside kulon_ota,
    between the input pair and the PMOS cascodes, so OUTP and OUTN stay
    on C_I. kulon_phase makes four break-before-make lines from the pin
    CHOP. A first version took the flip 15 ns into phase 1, after the
    decision, and still lost 2.5 % at tt: the strobe and the phase 1
    edges leave SP and SN up to 13.5 mV apart for about 100 ns, and a
    flip then swaps the charge on the OTA's input gates between the two
    sides. The flip is now let through only between the fall of CLK (and
    of P1E) and the fall of P1, when the OTA has settled through phase
    1. The hold bench, with the flip at that point and a cycle without
    transfer, then gives 64 ppm (tt), 43 ppm (ss_cold) and 48 ppm
    (ff_hot) (signoff sim, schematic); without a flip it gives 14 ppm at
    tt, from the strobe and the CMFB.

7.2 Loop numerics
    The loop and states decks now run with cshunt = 1e-14 (10 fF from
    every node to ground, a uniform wire estimate), trtol = 10 and the
    KLU solver, and without the forced time points after each clock
    edge. With trtol 100 and no node capacitance, one Newton step that
    threw a small logic node past a rail ended the run (4.1). Its effect
    was measured on 32-cycle runs at tt with 20 reset cycles (signoff
    sim, extracted core, schematic rest). Without cshunt the run stopped
    with "timestep too small" inside the reset, at 41.0 us with trtol 10
    and at 17.6 us with trtol 100 (both with KLU; 64.4 us with trtol 10
    and Sparse), so no counted cycle ran both ways and the count could
    not be compared. Over the reset cycles that both ran, the bias
    started about one cycle later without cshunt, and dVBE at the end of
    cycles 7, 8 and 9 differed by -547, -219 and -44 ppm, converging.
    KLU against Sparse on the same deck gave the same count and the same
    residue-corrected error within 0.0001 count at tt and ss_cold, and
    cut the matrix factor time at ss_cold from 224 s to 24 s.

7.3 Reset cycles of the loop
    32-cycle runs of the loop bench at each corner with 26 reset cycles
    (signoff sim, extracted core, schematic rest) recorded dVBE at the end
    of every phase from the supply ramp on. dVBE comes within 1e-4 of its
    value in the count from cycle 7 at tt and ff_hot and from cycle 19 at
    ss_cold (the clock starts at cycle 3, the supply ramp ends at
    10 us). VBE1 itself moves by about 40 uV when the count begins,
    because the DAC load changes with d, which dVBE does not see. The
    loop and states benches take 10 reset cycles at tt and ff_hot and 20
    at ss_cold.

7.4 Cost of the loop with the present cells
    32-cycle runs of the loop bench with the reset cycles of 7.3
    (signoff sim, 3 to 5 ngspice runs sharing the 8 cores) took 10.2 s of
    CPU a cycle at tt and ff_hot and 10.0 s at ss_cold, about 2460
    (tt) and 2620 (ss_cold) Newton iterations a cycle over 3.3 iterations
    a time point. A 256-cycle conversion then takes
    about 45 to 46 min of CPU at each corner. With Sparse the same deck
    took 11.6 s (tt) and 15.6 s (ss_cold) a cycle. The counts of those
    runs were 22 (tt), 23 (ss_cold) and 21 (ff_hot), 0.19, 0.57 and 0.17
    from their balance, and the residue-corrected errors were -0.0011,
    -0.0014 and -0.0015 count. In the CI run of commit ca75889 the
    256-cycle conversions took 3062 s (tt), 3325 s (ss_cold) and 3023 s
    (ff_hot) of CPU with the other benches sharing the cores, and CI took
    64 minutes of wall time. In the CI run of commit f4be50e, at the
    fixed code and with the model, logic and flow benches beside them,
    they took 1679 s (tt), 1888 s (ss_cold) and 1632 s (ff_hot), and CI
    took 40 minutes.

7.5 The loop decks' cshunt lowers the CTAT charge by 23 %
    The states bench at tt gave residue-corrected errors of -0.60 count
    for ctat_minus and +0.33 count for ctat_plus (TA = 0, TB = 7, 64
    cycles), against 0.0005 to 0.0023 count for the cases with the CTAT
    path off (CI run of ca75889). A fit of the change of the C_I voltage
    in each cycle to its decision, on the records of that run, gives
    reference steps whose ratio puts the CTAT term at 6.96 mV, against
    the 9.07 mV that the bench's balance takes from the netlist's
    capacitors: 77 %. The cause is the numerical aid of 7.2. cap_cmim
    is a 55 mOhm resistor from PLUS to an internal node and the
    capacitor from there to MINUS, and cshunt puts 10 fF on that node
    too. The seven C_B units and C_sh have PLUS on node M, so M carries
    about 90 fF more than the netlist's 295 fF, and C_B' falls to 0.77 of
    its value, as measured. The refload bench, which runs without
    cshunt, reads 0.996 to 0.998 of C_B' VBEC. The circuit is sound; the
    states bench's balance did not include the capacitance that its own
    deck adds. The loop and states benches now add cshunt to C_M for
    node M and for each cap_cmim with PLUS on it (loop::deck_design).
    In the CI run of commit f4be50e the residue-corrected errors are
    -0.0054 count (ctat_minus) and -0.0007 count (ctat_plus), and the
    count errors 0.312 and 0.321. The main conversion at the fixed code
    (TB = 1) reads -0.011 count at tt with it, against -0.039 count in
    the CI run of commit 8197d6d, whose balance left it out. The main conversion (TB = 0) has no
    charge through M; its top plates carry the same extra capacitance,
    which moves no charge because they sit at VCMI in both phases. The
    same aid slows the MIM-loaded delay stages of kulon_phase in the loop
    against the phase bench, which runs without it.

8. Loop model, controller and flow
----------------------------------

8.1 What the model holds and what it leaves out
    model/kulon_loop.sv updates the charge on the summing-node island
    once a cycle. Every bottom plate swaps, so the input moves 2 s C_S V_S
    and the reference 2 (C_A dVBE -/+ C_B' VBEC) a cycle, with
    C_B' = C_B C_br / C_M. The island settles in phase 2 with the OTA's
    open-loop gain A against C_I, C_p and the top plates, and the top
    plates leave it in phase 1, so the state leaks by about
    C_top / (A C_I) a cycle (1.5e-4 at tt, with every unit of both arrays
    and the top-plate wire on the island). The OTA offset sits on the
    island with the sign of the chopper set that CHOP selects at the end
    of phase 1; the comparator offset adds to the decision. A Gaussian
    input-referred noise a cycle, seeded, stands for kT/C, the OTA and
    the reference (an estimate from .noise, 8.5). The parameters come
    from block runs at the corner (benches/model.tcl): dVBE and VBEC of
    the extracted core over -40 to 85 C, the OTA's gain at each
    temperature of the gain sweep, its unity-gain frequency and white
    noise, the reference noise under the C_A load, and the capacitors of
    the netlist. Left out: switch leakage on the island, the reference
    droop under the switched load (ref_load, 0.05 % at most), incomplete
    phase 2 settling (ota_settle, 8 ppm at most), side mismatch of the
    capacitors, the OTA's gain over its output swing and the comparator's
    noise and hysteresis. The OTA's gain comes from the OTA alone with
    its DC feedback through inductors: 77.9 dB at ff_hot, where the ota
    bench, with the switches of kulon_sc, reads 74.7 dB. Rerun at
    74.7 dB, the model's DR at ff_hot moved from 70.68 to 70.61 dB and
    its INL stayed within its noise (design review H5).

8.2 Fixed code chosen by the model (design review D4)
    The code nearest 3500 ppm/C (TA = 16, TB = 0, CTAT off) leaves
    -0.337 % of gain error on the charge balance at tt, 0.35 % in the
    first model runs. The model bench scans every code on the balance
    over -40 to 85 C and prints the best: TA = 31, TB = 1, POL = 0
    (code 63, 3510 ppm/C), -0.235 % on the balance at every corner and
    0.27 % in the model at tt (CI run).
    The controller's fixed code is therefore 63, and the loop bench
    converts at it, so that the model is compared with the transistors
    at the code of its figures. 32-cycle runs of the loop bench at
    code 63 (signoff sim, schematic rest, extracted core) counted 23 at
    ss_cold and 21 at ff_hot, residue-corrected errors -0.0073 and
    -0.0038 count, and the model's bits matched the transistors' in
    every cycle at both corners.

8.3 First model fault moved no figure
    The first planted slip put the PMOS cascode gates on VBP, the fold
    sources' bias line. The OTA's gain fell from 78.6 to 51.4 dB at tt,
    but gain error, INL and DR stayed at 0.266 %, 0.008 %FS and 72.5 dB.
    A first-order loop spreads its decisions evenly over the conversion,
    so a leak of 3e-3 a cycle acts on the count as a gain term, which
    the 27 C trim removes, not as a nonlinearity. The planted slip is now
    the cascode gate drawn on its own drain (a diode load): 31 dB, a leak
    of a few percent a cycle, INL 0.38 %FS, gain error 2.0 % and DR
    57.9 dB at tt (model bench runs on a patched copy).

8.4 Controller outputs in reset
    The controller's first cut cleared every output while rst_n was low,
    RST included, so the macro was let free during power-on reset and
    for the two cycles of the reset synchroniser. RST now resets to 1,
    and the reset test of the logic bench expects it.

8.5 Noise estimate
    ngspice has no periodic noise analysis, so the noise a cycle is an
    estimate. kT/C of the top-plate capacitance over two sampling events,
    kT C_top / C_S^2 referred to the input; the OTA's white input noise
    at 1 MHz over the phase-2 noise bandwidth (pi/2) beta f_u, sampled on
    C_top; dVBE from .noise of the core with C_A on each line, sampled
    twice on C_A, where the two sides see it with opposite signs. At tt
    these give 169, 130 and 131 uV a cycle, 250 uV in all, or 3.9 uV over
    a conversion, against 7.6 uV of quantization (CI run). The first cut
    took the reference term four times too large in power (design review
    H2) and read 70.7 dB at ff_hot; the DR row now holds 71.6 dB there
    against its limit of 70 dB.

8.6 Icarus traps met by the model
    A case statement on a string parameter name failed at run time in
    vvp (operand width mismatch), and associative arrays are not
    supported, so the parameter file is read with an if-else chain.

8.7 Reset release in the phase bench
    The phase bench released RST in the middle of phase 2 of its first
    cycle, which the pins' timing rule forbids. It now releases RST 2 ns
    after the rise of CLK that starts cycle 1, as the controller does,
    and checks in each of its eight cycles that R1, R2, B1, B0 and their
    complements stay on one side of mid-rail from 20 ns after P2 rises to
    the next rise of CLK. The rows held at tt, ss_cold and ff_hot
    (signoff sim runs). On a copy of the bench with the release planted
    0.5 us into phase 2 of cycle 2, where the comparator input is low,
    all eight lines moved while P2 was high and the check failed them,
    beside the strobe and latch checks of the shortened cycles.

8.8 The calibrated offset could not fail
    The first offset_cal of the offset bench ran the sample's whole OTA
    offset as chopped and averaged 16 conversions whose SLC alternated.
    SLC inverts a static offset between its two states, so the mean
    cancelled any static offset whether the converter was calibrated or
    not: with 500 uV placed behind the choppers the figure read 0.00 uV
    either way (design review H1). The model now has a static offset
    beside the chopped one; the bench runs the sample's offset once as
    each, reads each SLC state's mean on its own, and prints the same
    reading with the stored offset at mid-scale beside it (0.14 to
    3.1 mV uncalibrated against 1.7 to 3.7 uV calibrated, CI run).

