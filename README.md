# Kulon-gauge

Kulon-gauge is a low-side battery current-sensor macro for the Coulomb counter
of a power-management chip, on IHP SG13G2 (sg13_lv MOS, npn13G2, rppd,
cap_cmim, 1.14 to 1.32 V, -40 to 85 C). It converts the voltage across a
20 mOhm metal shunt into a count with a chopped first-order incremental
delta-sigma loop. Its reference, V_REF = dVBE -/+ VBE/lambda, is trimmed to
follow the shunt's +3500 ppm/C drift, so the count stays in amperes without a
temperature sensor. The technique follows *A 2.5-uW Beyond-the-Rails Current
Sensor With a Tunable Voltage Reference and +-0.6% Gain Error From -40 C to
+85 C* (IEEE Solid-State Circuits Letters, 2022), section II.

## 1. Block diagram

```
            shunt 20 mOhm
   VINP o--------+------------------------------------------------+
   VINN o--------|--+                                             |
                 |  |        kulon_sc                             |
                 v  v   +-------------------------------------+   |
   kulon_bias   C_S array (TA) -----------+                    |   |
   PB,PBC ---> kulon_ref                  |                    |   |
      |        VBE1,VBE8 --> C_A array (TA)+--> top plates TX --+-> C_I --+
      |        VBEC -------> C_B bank (TB) -> M -> C_br -+      |         |
      |                                                  |      |         |
      +--IOTA--> kulon_ota <-- chopper <-- S_P,S_N <-----+      |         |
                     |                                          |         |
                     +--> chopper --> INTP,INTN ----------------+---------+
                                           |
                                      kulon_comp --Q--> kulon_phase --> BIT
   CLK, RST, CAL, SLC, POL ---------------------------> kulon_phase
                                   phases, DAC and CTAT selects, chopper
```

The cells are listed in the table below.

| cell | function |
|---|---|
| kulon_bias | npn13G2 dVBE/R PTAT current, cascoded PMOS mirror, start-up leg, 100 nA for the OTA; drawn (layout/core.tcl) |
| kulon_ref | 1:8 npn13G2 pair at 80 nA a leg (VBE1, VBE8, eight separate unit devices in a 3x3 common centroid) and a CTAT leg of its own (VBEC) for the C_B lines; drawn |
| kulon_ota | fully differential folded cascode, NMOS input, switched-capacitor CMFB, makes VCMI |
| kulon_comp | StrongARM comparator with SR latch, which holds the decision d for BIT and the DAC |
| kulon_phase | non-overlapping phases from current-starved delay stages, early top-plate phases, strobe (off in reset), chopper toggle, DAC, CTAT and input decode, d held at 1 in reset; 168 transistors |
| kulon_sc | C_S and C_A arrays (150 to 300 fF, 5-bit TA), C_B bank (seven geometric units, TB), capacitive T-attenuator (A = 30), choppers (2 um) and top-plate switches (1 um), C_I = 0.5 pF, T-switch reset |
| kulon_adc | top level with wire estimates (not a listed leaf) |

RST must be released with a rising edge of CLK (a controller clocked on
that edge does so); the first counted cycle starts with that phase 1. A
release inside phase 2 moves the DAC and bank lines while P2 is high
(design review F2).

## 2. Results

The table below gives every figure of the specification's rows that this
tree produces today, with the run that made it and whether it comes from the
schematic, the model or an extracted layout. Rows that are not met or not
built yet are in `signoff/pending`, which CI prints.

The figures below come from `signoff run signoff/kulon.toml` on a clean
clone (the CI run of this tree), unless the run column names a `signoff sim`
bench run; all are schematic simulations in ngspice with the kit's models.
Nothing here comes from the model or from an extracted layout yet.

| row | limit | figure | corner | run | status |
|---|---|---|---|---|---|
| tc_low, lowest V_REF TC over the trim codes | <= 3000 ppm/C | 2632.9 ppm/C | tt | signoff run, tc bench | met on the schematic; the extracted core is pending |
| tc_high, highest V_REF TC over the trim codes | >= 4000 ppm/C | 4695.9 ppm/C | tt | signoff run, tc bench | met on the schematic; the extracted core is pending |
| ota_pm, worst of phi1 hold, phi2 transfer, reset | >= 60 deg | 65.81 deg (worst, ss_cold), 66.40 deg (best) | all | signoff run, ota bench | met |
| cmfb_pm | >= 45 deg | 80.97 deg (worst, ss_cold), 83.49 deg (best) | all | signoff run, ota bench | met |
| bias_startup, worst of supply ramp and dead state | <= 500 us | 53.5 us (worst, ss_cold), 31.0 us (best) | all | signoff run, bias bench | met |
| core_startup (drawn core) | <= 500 us | met on the schematic only | all | signoff run signoff/core.toml | pending: the core is not drawn |
| phase_decode, phase_gap, phase_early (project rows) | 0 errors, >= 1 ns, >= 1 ns | 0 errors; gap 2.25 ns and lead 1.81 ns (worst, ff_hot) | all | signoff run, phase bench | met |
| loop_tt, supply_current | 2 counts, 4 uA | no value: the main conversion runs without a stop but does not finish within the bench's 55-minute limit (it reached 1002.8 us of 1082 us) | tt | signoff run, loop bench | pending (loop-cpu, design note 4.1) |
| loop (all corners) | 2 counts | no value at ss_cold and ff_hot: the runs stop with "timestep too small" at 4.59 us (supply ramp) and 109.4 us | all | signoff run, loop bench | pending (design notes 4.1, 4.10) |
| loop_states (project row) | 2 counts | no value: ctat_plus stops at 87.9 us; the other four runs converted, within 0.86 (ctat_minus, count 91 of 128), 1.26 (slc, 42 of 128) and 0.00 counts (cal_slc0 and cal_slc1, 32 of 64) of their balance, worked out from the run's records with the bench's own balance | tt | signoff run, states bench | pending |
| gain_error, offset_cal, inl, dr, model_agree | see lock | not built | | | pending |
| logic_bench, logic_reset, flow_* | see lock | not built | | | pending |

Other figures of the first cut, from single bench runs:

| figure | value | run |
|---|---|---|
| dVBE of the 1:8 pair at 27 C, its TC | 55.04 mV, 3494 ppm/C | tc bench, `signoff sim ... tc --corner tt` |
| code nearest 3500 ppm/C | TB = 0 (CTAT off), 3494 ppm/C; largest TC step between codes 15.9 ppm/C | tc bench, tt |
| OTA A0, phi2 crossover, VDDA current | 78.5 dB, 1.79 MHz, 1.53 uA | ota bench, tt |
| VCMI | 0.545 V | ota bench, tt |
| comparator offset, decision time at 1 mV, current | 0.00 mV, 2.0 ns, 0.019 uA | comp bench, tt (no mismatch) |
| phase non-overlap gap, top-plate lead, CLK to P1D, current | 2.90 ns, 2.35 ns, 14.6 ns, 0.19 uA | phase bench, `signoff sim ... phase --corner tt` |
| phase current at ss_cold and ff_hot | 0.17 uA, 0.36 uA | phase bench at those corners |
| whole-loop cost | about 2200 Newton iterations a cycle over 445 PSP devices (16 cycles, tt, default tolerances); 1340 at trtol 100 | loop deck runs outside CI (design note 4.6) |
| whole conversions at ss_cold and ff_hot | count 188 and 166, count_err 0.71 and 1.12 counts, 1.51 and 2.92 uA, 3343 and 3239 s of CPU | loop bench, `signoff sim ... loop --corner ss_cold` and `ff_hot`, before the last two cell changes of design note 4.1 |

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
and then work. Each first runs `scripts/setup.sh`, which installs Tcl and
make from Debian where they are missing and checks for ngspice, Magic,
signoff and the kit.

    make main     # draws the core, then the whole loop on transistors at tt, prints its count
    make check    # the script tests; .ci/run calls this, draws the core, then signs off

`make main` draws the reference core (`make layout`) and runs the
256-cycle conversion of the loop bench at tt, printing its count, count
error, supply current and CPU time; it takes about 51 to 60 minutes of
CPU, so in CI it ends at the bench's limit (design note 4.1). `make
states` runs the five state cases at tt. `make loop-fine` runs the same
conversion with a Newton tolerance of 1e-5, about 70 minutes on one core,
which is too long for CI; run outside CI with the earlier cells, it
stopped at 826.2 us (design note 4.1). `make BENCH-CORNER` (for example
`make ota-ss_cold`) runs one bench at one corner through `signoff sim`.
`make crossed` runs the block benches at the crossed corners of
`sweeps/crossed.toml`, outside CI (section 2.2). `make refload-schematic`
runs the refload bench at ss_cold on the schematic core. `make png`
redraws `doc/core_layout.png` from the GDS (generated by
`scripts/core_png.py`). `bash .ci/run` is what CI runs: the tests, the
layout, then `signoff run` on every configuration in `signoff/`, then the
pending list.

The project needs `signoff`, the sign-off command installed on the
machine. Its last line is the verdict: only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.
ngspice 45, Magic, KLayout's Python module (`$PYTHON_EXE`) and the IHP
SG13G2 kit under `PDK_ROOT` come with the machine image.

## 4. Tree

The folders hold the following.

| path | content |
|---|---|
| spice/ | one hand-written subcircuit a cell, and the top level |
| layout/ | core.tcl, the Magic script that draws kulon_bias and kulon_ref |
| benches/ | ngspice decks (bias, ota, comp, phase) and Tcl command benches (tc, refload, loop, states, offset, match) |
| scripts/ | measurement procedures (TC fit, charge balance, count error, residue readout, reference load, offset readout), bench phase waveforms, set-up, the layout picture |
| sweeps/ | crossed.toml, block benches at crossed corners (outside CI) |
| tests/ | script tests (`tests/run.tcl`), made-up inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | configurations (kulon.toml for the macro, core.toml for the drawn reference core), locked limits, pending list |
| doc/ | design review table, design notes, layout picture |

The npn13G2 model card is validated for VBE from 0.65 to 0.96 V; the
reference core runs at 0.44 to 0.71 V, so every figure that rests on the
core's VBE (tc, refload, loop, offset, match) rests on the card outside
its validated range.
