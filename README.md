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
   VINP o--------+-----------------------------------------------+
   VINN o--------|--+                                            |
                 |  |        kulon_sc                            |
                 v  v   +------------------------------------+   |
   kulon_bias   C_S array (TA) -----------+                   |   |
   PB,PBC ---> kulon_ref                  |                   |   |
      |        VBE1,VBE8 --> C_A array (TA)+--> top plates TX -+-> C_I --+
      |        VBEC -------> C_B bank (TB) -> M -> C_br -+     |         |
      |                                                  |     |         |
      +--IOTA--> kulon_ota <-- input chopper <-- S_P,S_N-+     |         |
                 (fold-node chopper)                           |         |
                     |                                         |         |
                     +--------------> INTP,INTN ---------------+---------+
                                           |
                                      kulon_comp --Q--> kulon_phase --> BIT
   CLK, RST, CAL, SLC, POL, CHOP ---------------------> kulon_phase
                          phases, DAC and CTAT selects, chopper lines CA/CAB/CB/CBB
```

The cells are listed in the table below.

| cell | function |
|---|---|
| kulon_bias | npn13G2 dVBE/R PTAT current, cascoded PMOS mirror, start-up leg, 100 nA for the OTA; drawn (layout/core.tcl) |
| kulon_ref | 1:8 npn13G2 pair at 80 nA a leg (VBE1, VBE8, eight separate unit devices in a 3x3 common centroid) and a CTAT leg of its own (VBEC) for the C_B lines; drawn |
| kulon_ota | fully differential folded cascode, NMOS input, output chopper at the fold nodes (four PMOS), switched-capacitor CMFB, makes VCMI |
| kulon_comp | StrongARM comparator with SR latch, which holds the decision d for BIT and the DAC |
| kulon_phase | non-overlapping phases from current-starved delay stages, early top-plate phases, strobe (off in reset), break-before-make chopper lines from CHOP (flip at the end of phase 1), DAC, CTAT and input decode, d held at 1 in reset; 178 transistors |
| kulon_sc | C_S and C_A arrays (150 to 300 fF, 5-bit TA), C_B bank (seven geometric units, TB), capacitive T-attenuator (A = 30), input chopper (2 um) and top-plate switches (1 um), C_I = 0.5 pF, T-switch reset |
| kulon_adc | top level with wire estimates (not a listed leaf) |

RST must be released with a rising edge of CLK (a controller clocked on
that edge does so); the first counted cycle starts with that phase 1. A
release inside phase 2 moves the DAC and bank lines while P2 is high
(design review F2). CHOP selects the chopper state (set b when high). It
may change only within 1 us after a rising edge of CLK and must be stable
from then until 10 ns after the next falling edge; kulon_phase carries the
flip out at the end of that cycle's phase 1, while the summing nodes float
(design review G2). The
controller toggles CHOP every 8 cycles (f_S/16), so every whole number of
16 cycles spends equal cycles in each state and the chopped OTA offset
cancels in the count.

## 2. Results

### 2.1 Sign-off rows

The table below gives every figure of the specification's rows, and of the
project's own rows, that this tree produces today, each with its run and
whether it comes from the schematic, the model or an extracted layout.
"CI run" is `signoff run` on a clean clone of this tree with an empty
HOME (`.ci/run`, 33 minutes of wall time on 8 cores, exit 0). kulon_bias and
kulon_ref are simulated from their extracted layout in every bench of both
configurations; the other cells from their schematics. Rows that are not
met or not built yet are in `signoff/pending`, which CI prints. Nothing
comes from the model yet.

| row | limit | figure (tt / ss_cold / ff_hot) | netlist | run | status |
|---|---|---|---|---|---|
| tc_low, lowest V_REF TC over the trim codes | <= 3000 ppm/C | 2632.9 ppm/C (tt) | extracted core, kulon_sc capacitor ratios | CI run, tc bench | met |
| tc_high, highest V_REF TC over the trim codes | >= 4000 ppm/C | 4695.9 ppm/C (tt) | extracted core | CI run, tc bench | met |
| ota_pm, worst of phi1 hold, phi2 transfer, reset | >= 60 deg | 69.95 / 67.54 / 70.59 deg | schematic, real switches | CI run, ota bench | met |
| cmfb_pm | >= 45 deg | 81.86 / 81.18 / 82.57 deg | schematic | CI run, ota bench | met |
| bias_startup, worst of supply ramp and dead state | <= 500 us | 53.3 / 101.1 / 38.8 us | extracted core | CI run, bias bench | met |
| core_startup (configuration core) | <= 500 us | 53.3 / 101.1 / 38.8 us | extracted core | CI run, signoff/core.toml, with DRC and LVS clean | met, SIGNOFF PASS |
| dvbe_match (own row), dVBE tracking after a 27 C trim, worst of 16 samples | <= 0.33 % | 0.1039 % (sample 2, tt) | extracted core | CI run, match bench | met |
| ref_load (own row), dVBE under the SC load | <= 0.1 % | 0.0027 / 0.056 / 0.049 % | extracted core, schematic rest | CI run, refload bench | met |
| ota_settle (own row), phase 2 residue at TA = 31 | <= 100 ppm | 0.88 / 2.02 / 11.0 ppm | schematic | CI run, ota bench | met |
| phase_decode, phase_gap, phase_early (own rows) | 0, >= 1 ns, >= 1 ns | 0; gap 2.90 / 3.75 / 2.25 ns; lead 2.35 / 3.05 / 1.81 ns | schematic | CI run, phase bench | met |
| offset_precal (stretch, no limit) | | 3 sigma -1300 to +1404 uV (mean 52 uV, sigma 451 uV, 16 samples, tt) | extracted core, schematic rest | CI run, offset bench | printed (chop-timing) |
| loop_tt, supply_current | 2 counts, 4 uA | no value: the main conversion stopped with "timestep too small" at 355.5 us | extracted core, schematic rest | CI run, loop bench | pending (design notes 4.1, 5.7) |
| loop (all corners) | 2 counts | no value: ss_cold and ff_hot stopped 4.0 and 2.0 us after RST fell | as above | CI run, loop bench | pending |
| loop_states (own row) | 2 counts | no value: slc stopped at 87.9 us; ctat_minus 45 of 64 (0.93 counts from its balance), ctat_plus 42 of 64 (0.02), cal_slc0 and cal_slc1 16 of 32 (0.00), worked out from the run's records with the bench's own balance | as above | CI run, states bench | pending |
| gain_error, offset_cal, inl, dr, model_agree | see lock | not built | | | pending |
| logic_bench, logic_reset, flow_* | see lock | not built | | | pending |

### 2.2 Other figures

The following figures come from the same CI run unless the run column
names a `signoff sim` bench run.

| figure | value | run |
|---|---|---|
| dVBE of the 1:8 pair at 27 C, its TC | 55.04 mV, 3494 ppm/C | CI run, tc bench, extracted core |
| code nearest 3500 ppm/C | TB = 0 (CTAT off), 3494 ppm/C; largest TC step between codes 15.9 ppm/C | CI run, tc bench, extracted core |
| OTA A0, VDDA current, VCMI (tt / ss_cold / ff_hot) | 78.0 / 80.0 / 73.3 dB; 1.63 / 1.25 / 1.98 uA; 0.545 / 0.583 / 0.506 V | CI run, ota bench, schematic |
| node M at TA = 31, TB = 7 (lowest, highest) and CTAT charge per phase 2 against C_B' VBEC | 0.41 to 0.68 V, 0.998 (tt); 0.41 to 0.74 V, 0.998 (ss_cold); 0.40 to 0.63 V, 0.996 (ff_hot) | CI run, refload bench |
| VBEC under load against the unloaded leg | -18 / +26 / -844 uV (tt / ss_cold / ff_hot; off-switch leakage at ff_hot, under 0.013 % of V_REF) | CI run, refload bench |
| OTA and comparator input offsets, 16 samples, tt | OTA mean 507 uV, sigma 1452 uV; comparator mean 0.68 mV, sigma 4.45 mV | CI run, offset bench (about 77 s of CPU a sample) |
| drawn core | kulon_bias 68.5 x 87.0 um (5964 um2), kulon_ref 52.5 x 59.7 um (3135 um2); extracted wiring 277 and 95 fF | CI run, signoff/core.toml; picture in `doc/core_layout.png` |
| phase generator | 168 transistors; 0.19 / 0.17 / 0.36 uA | phase bench, `signoff sim ... phase` |
| comparator decision time at 1 mV, current | 2.0 ns, 0.019 uA | comp bench, `signoff sim ... comp --corner tt` (no mismatch) |

### 2.3 Crossed corners

`make crossed` runs the block benches outside CI at six crossed corners of
`sweeps/crossed.toml`: slow and cold at 1.32 V (ss_cold_hv), slow and hot
at 1.14 V (ss_hot_lv), fast and hot at 1.14 V (ff_hot_lv), fast and cold
at 1.32 V (ff_cold_hv), and slow transistors with fast passives and npn at
-40 C (ss_cold_bcs) or fast transistors with slow ones at 85 C
(ff_hot_wcs), each with the input common mode of its temperature. Its
last run, on the cells of this tree, gave the results below; no row
failed.

| bench | figure over the six corners | worst corner |
|---|---|---|
| bias (extracted core) | bias_startup 44.8 to 266.4 us (limit 500) | ff_cold_hv (dead-state start) |
| ota (schematic) | ota_pm 66.39 to 72.05 deg (limit 60), cmfb_pm 81.24 to 82.58 deg (limit 45), settle_ppm 0 to 7.9 ppm | ss_cold_bcs |
| comp (schematic) | decision time 1.58 to 2.98 ns, current 14 to 39 nA | ss_cold_bcs |
| phase (schematic) | 0 errors; gap 1.75 to 4.52 ns, lead 1.36 to 3.80 ns (limits 1 ns) | ff_cold_hv |
| refload (extracted core, schematic rest) | ref_load 0.0016 to 0.0697 % (limit 0.1); node M 0.37 to 0.76 V; CTAT charge 0.996 to 0.998 of C_B' VBEC | ff_hot_wcs (off-switch leakage) |

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
and then work. Each first runs `scripts/setup.sh`, which installs Tcl and
make from Debian where they are missing and checks for ngspice, Magic,
signoff and the kit.

    make main     # draws the core, then the whole loop on transistors at tt, with progress lines
    make check    # the script tests; .ci/run calls this, draws the core, then signs off

`make main` draws the reference core (`make layout`) and runs the
256-cycle conversion of the loop bench at tt on transistors, printing a
progress line at every tenth of the simulated time and then its count,
charge balance, count error, residue-corrected error, supply current and
CPU time. It takes about 45 minutes of CPU (design note 7.4). `make
states` runs the six state cases at tt. `make loop-fine` runs the main
conversion with a Newton tolerance of 1e-5, outside CI.
`make BENCH-CORNER` (for example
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
