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

   kulon_ctrl (rtl/kulon_ctrl.sv): start-up, calibration, count, offset, gain
      RST, CAL, SLC, CHOP ---> kulon_adc ---> BIT ---> y = G * s * (c - O N / N_cal)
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
| kulon_ctrl | synthesisable controller (rtl/kulon_ctrl.sv): 1024-cycle start-up, two 16384-cycle CAL conversions (SLC 0, then 1), 4096-cycle conversions with SLC alternating, CHOP every 8 cycles, y = G D with a 16-bit G |
| kulon_loop | real-number model of the loop (model/kulon_loop.sv) with kulon_adc's pins; its parameters come from block runs at the corner |

RST must be released with a rising edge of CLK (a controller clocked on
that edge does so); the first counted cycle starts with that phase 1. A
release inside phase 2 moves the DAC and bank lines while P2 is high
(design review F2). CHOP selects the chopper state (set b when high). It
may change only within 1 us after a rising edge of CLK and must be stable
from then until 10 ns after the next falling edge; kulon_phase carries the
flip out at the end of that cycle's phase 1, while the summing nodes float
(design review G2). The controller toggles CHOP every 8 cycles (f_S/16),
so every whole number of 16 cycles spends equal cycles in each state and
the chopped OTA offset cancels in the count.

## 2. Results

### 2.1 Sign-off rows

The table below gives every figure of the specification's rows, and of the
project's own rows, each with its run and whether it comes from the
schematic, the model or an extracted layout. "CI run" is `signoff run` on
a clean clone of commit f4be50e with an empty HOME (`.ci/run`, 40
minutes of wall time on 8 cores, exit 0). kulon_bias and kulon_ref are
simulated from their extracted layout in every bench of both
configurations; the other cells from their schematics. The model rows run
the loop model with parameters from block runs at the same corner. Both
configurations end in SIGNOFF PASS; what is still open is in
`signoff/pending`, which CI prints. The datasheet (`doc/datasheet.rst`)
gives the same figures as minimum, typical and maximum.

| row | limit | figure (tt / ss_cold / ff_hot) | netlist | run | status |
|---|---|---|---|---|---|
| tc_low, lowest V_REF TC over the trim codes | <= 3000 ppm/C | 2632.9 ppm/C (tt) | extracted core, kulon_sc capacitor ratios | CI run, tc bench | met |
| tc_high, highest V_REF TC over the trim codes | >= 4000 ppm/C | 4695.9 ppm/C (tt) | extracted core | CI run, tc bench | met |
| gain_error, -40 to 85 C after one trim at 27 C, fixed code | <= 1 % | 0.2726 / 0.2598 / 0.2466 % (single conversion 0.399 / 0.386 / 0.406 %) | model; extracted core, schematic OTA | CI run, model bench | met (stretch 0.5 % met) |
| offset_cal, after start-up calibration, 16 samples | <= 25 uV | 1.69 to 3.65 uV (tt); uncalibrated in the same model 0.14 to 3.10 mV | model with each sample's transistor offsets | CI run, offset bench | met |
| inl, 33 points over +-2.5 A, 16 ms | <= 0.05 %FS | 0.0095 / 0.0085 / 0.0069 %FS | model | CI run, model bench | met |
| dr, 16 ms, referred to +-40 mV | >= 70 dB | 73.70 / 75.44 / 71.56 dB | model, noise an estimate from .noise and kT/C | CI run, model bench | met (stretch 74 dB missed at tt and ff_hot) |
| model_agree, model against transistor count, 256 cycles, 20 mV | <= 2 counts | 0 / 0 / 0 (model 174 / 189 / 167) | model; extracted core, schematic rest | CI run, loop bench | met |
| loop_tt and loop, 256-cycle count against the charge balance at 20 mV, fixed code | <= 2 counts | 0.606 / 0.198 / 0.326 (counts 174 / 189 / 167 against 174.61 / 188.80 / 166.67) | extracted core, schematic rest | CI run, loop bench | met |
| loop_residue (own row), the same count corrected by its final residue on C_I | <= 0.1 count | -0.0112 / -0.0065 / -0.0098 count | extracted core, schematic rest | CI run, loop bench | met |
| supply_current, while converting, 1.2 V, 27 C | <= 4 uA | 2.372 uA (tt); 1.731 and 3.286 uA at ss_cold and ff_hot | extracted core, schematic rest | CI run, loop bench | met |
| loop_states (own row), CTAT path both polarities, SLC, CAL in both SLC states, 0.5 mV | <= 2 counts | 0.627 (slc); ctat_minus 0.31, ctat_plus 0.32, cal_slc0 and cal_slc1 0.00, small 0.29 | extracted core, schematic rest | CI run, states bench (tt) | met |
| logic_bench, controller around the loop model | 0 failures | 0 of 26928 checks | logic and model | CI run, logic bench | met |
| logic_reset, unknown controller outputs after reset | 0 | 0 | logic | CI run, logic bench | met |
| flow_setup, flow_hold, flow_drc, stock OpenROAD flow, slow and fast, 5 % derate | >= 0, >= 0, 0 | 998.65 ns, 0.1235 ns, 0 violations; 3557 cells, 39133 um2 | standard cells | CI run, flow bench | met |
| hold_state and hold_level (own rows), integrator state lost across a cycle with a chopper flip and strobe | <= 100 ppm of >= 50 mV | 64.2 / 43.4 / 48.4 ppm of 86.4 / 77.2 / 96.1 mV | schematic | CI run, hold bench | met |
| ota_pm, worst of phi1 hold, phi2 transfer, reset | >= 60 deg | 65.75 / 66.88 / 65.88 deg | schematic, real switches | CI run, ota bench | met |
| cmfb_pm | >= 45 deg | 78.89 / 77.09 / 79.86 deg | schematic | CI run, ota bench | met |
| ota_settle (own row), phase 2 residue at TA = 31 | <= 100 ppm | 0.88 / 1.01 / 7.89 ppm | schematic | CI run, ota bench | met |
| bias_startup, worst of supply ramp and dead state | <= 500 us | 53.3 / 101.1 / 38.8 us | extracted core | CI run, bias bench | met |
| core_startup (configuration core) | <= 500 us | 53.3 / 101.1 / 38.8 us | extracted core | CI run, signoff/core.toml, with DRC and LVS clean | met, SIGNOFF PASS |
| dvbe_match (own row), dVBE tracking after a 27 C trim, worst of 16 samples | <= 0.33 % | 0.1039 % (sample 2, tt) | extracted core | CI run, match bench | met |
| ref_load (own row), dVBE under the SC load | <= 0.1 % | 0.0025 / 0.0541 / 0.0488 % | extracted core, schematic rest | CI run, refload bench | met |
| phase_decode, phase_gap, phase_early (own rows) | 0, >= 1 ns, >= 1 ns | 0; gap 2.90 / 3.77 / 2.23 ns; lead 2.19 / 2.87 / 1.82 ns | schematic | CI run, phase bench | met |
| chop_overlap, chop_window, chop_close (own rows) | <= 0, >= 0, >= 0.3 ns | overlap -0.094 / -0.149 / -0.047 ns; window 0.36 / 0.53 / 0.22 ns; close 1.28 / 1.55 / 1.06 ns | schematic | CI run, phase bench | met |
| offset_precal (stretch, no limit) | | 3 sigma -912 to +1467 uV (mean 278 uV, sigma 397 uV, 16 samples, tt) | extracted core, schematic rest | CI run, offset bench | printed |

The four planted faults fail their rows in the same run: no start-up leg
in the drawn bias (bias_startup), an inverted CMFB sense (cmfb_pm), the
PMOS cascode gates of the OTA on their own drains (inl, through the
model: 31 dB of gain, INL 0.38 %FS at tt), and CHOP one cycle late in
the controller (logic_bench).

### 2.2 Other figures

The following figures come from the same CI run.

| figure | value | run |
|---|---|---|
| dVBE of the 1:8 pair at 27 C, its TC | 55.04 mV, 3494 ppm/C | CI run, tc bench, extracted core |
| fixed code (TA, TB, POL) and its TC | 31, 1, 0 (code 63), 3510.1 ppm/C; best code on the model's charge balance at every corner (balance gain error -0.235 %, against -0.337 % at the code nearest 3500 ppm/C, TB = 0) | CI run, model and tc benches |
| modulator full scale at the fixed code, at the corner's temperature | 54.90 / 42.11 / 66.20 mV | CI run, model bench |
| noise a conversion (thermal estimate) and quantization, rms | 3.91 / 3.28 / 4.50 uV and 7.57 / 5.94 / 9.43 uV | CI run, model bench |
| OTA gain in the model, 27 C and at the corner | 78.6 / 80.4 / 77.9 dB (the ota bench, with the switches of kulon_sc: 78.2 / 80.0 / 74.7 dB) | CI run, model and ota benches |
| bits of the model against the transistors, 256 cycles | 8 of 256 differ, from cycle 151 (tt); none (ss_cold); 2, from cycle 192 (ff_hot) | CI run, loop bench |
| CPU of a 256-cycle conversion, with the reset (10 / 20 / 10 cycles) | 1679 / 1888 / 1632 s | CI run, loop bench (CI's other benches sharing the cores) |
| residue-corrected errors of the state cases | ctat_minus -0.0054, ctat_plus -0.0007 (with the 90 fF that the deck's cshunt adds to node M in the balance, design note 7.5), slc 0.0023, cal_slc0 and cal_slc1 0.0012, small (0.5 mV) 0.0005 count | CI run, states bench |
| node M at TA = 31, TB = 7 (lowest, highest) and CTAT charge per phase 2 against C_B' VBEC | 0.41 to 0.68 V, 0.998 (tt); 0.41 to 0.74 V, 0.998 (ss_cold); 0.40 to 0.63 V, 0.996 (ff_hot) | CI run, refload bench |
| OTA and comparator input offsets, 16 samples, tt | OTA (set a) mean 810 uV, sigma 1313 uV; comparator mean 0.68 mV, sigma 4.45 mV | CI run, offset bench |
| drawn core | kulon_bias 68.5 x 87.0 um (5964 um2), kulon_ref 52.5 x 59.7 um (3135 um2) | CI run, signoff/core.toml; picture in `doc/core_layout.png` |
| phase generator | 178 transistors; 0.19 / 0.18 / 0.37 uA | CI run, phase bench |
| controller flow time | 548 s of wall time, 599 s of CPU on two threads | CI run, flow bench |

### 2.3 Crossed corners

`make crossed` runs the block benches outside CI at six crossed corners of
`sweeps/crossed.toml`: slow and cold at 1.32 V (ss_cold_hv), slow and hot
at 1.14 V (ss_hot_lv), fast and hot at 1.14 V (ff_hot_lv), fast and cold
at 1.32 V (ff_cold_hv), and slow transistors with fast passives and npn at
-40 C (ss_cold_bcs) or fast transistors with slow ones at 85 C
(ff_hot_wcs), each with the input common mode of its temperature. Its
last run, on the cells of this tree (commit ca75889, fold-node chopper;
the cells have not changed since, but the phase bench now releases RST on
the rise of CLK and has not been rerun at these corners),
gave the results below; no row failed. The chop_close row was added to
`sweeps/crossed.toml` after that run started, so its figures were printed
but not judged there.

| bench | figure over the six corners | worst corner |
|---|---|---|
| bias (extracted core) | bias_startup 44.8 to 266.4 us (limit 500) | ff_cold_hv (dead-state start) |
| ota (schematic) | ota_pm 64.62 to 68.64 deg (limit 60), cmfb_pm 77.89 to 79.86 deg (limit 45), settle_ppm 0 to 6.3 ppm | ff_cold_hv, ss_cold_bcs |
| comp (schematic) | decision time 1.58 to 2.98 ns, current 14 to 39 nA | ss_cold_bcs |
| phase (schematic) | 0 errors; gap 1.76 to 4.55 ns, lead 1.37 to 3.81 ns (limits 1 ns); chopper overlap -0.148 to -0.046 ns (limit 0), window 0.22 to 0.53 ns (limit 0), close 0.67 to 2.26 ns (0.3) | ff_cold_hv, ff_hot_wcs |
| hold (schematic) | hold_state 35.9 to 89.0 ppm (limit 100), state 75 to 96 mV | ff_hot_lv |
| refload (extracted core, schematic rest) | ref_load 0.0016 to 0.0688 % (limit 0.1); node M 0.36 to 0.76 V; CTAT charge 0.996 to 0.998 of C_B' VBEC | ff_hot_wcs (off-switch leakage) |

## 3. Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind
and then work. Each first runs `scripts/setup.sh`, which installs Tcl and
make from Debian where they are missing and checks for ngspice, Magic,
Icarus Verilog, Yosys, OpenROAD, signoff and the kit.

    make main     # draws the core, then the whole loop on transistors at tt, with progress lines
    make check    # the script tests; .ci/run calls this, draws the core, then signs off

`make main` draws the reference core (`make layout`) and runs the
256-cycle conversion of the loop bench at tt on transistors, printing a
progress line at every tenth of the simulated time and then its count,
charge balance, count error, residue-corrected error, supply current and
CPU time, then the loop model's count of the same input and the cycles
where its bits differ. It takes about 50 minutes of CPU (design note 7.4).
`make model` runs the model bench at tt (about 2 minutes on four cores):
block runs, then gain error, INL and dynamic range on the loop model.
`make logic` runs the controller's Icarus bench around the model, and
`make flow` takes the controller through the stock OpenROAD flow
(`$FLOW_HOME`, platform ihp-sg13g2). `make plots RUN=FOLDER` draws the
datasheet's curves from the records of a `signoff run` (FOLDER defaults
to `build/signoff/kulon`); it installs gnuplot from Debian first.
`make states` runs the six state cases at tt. `make loop-fine` runs the main
conversion with a Newton tolerance of 1e-5, outside CI. `make
BENCH-CORNER` (for example `make ota-ss_cold`) runs one bench at one
corner through `signoff sim`.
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
ngspice 45, Magic, KLayout's Python module (`$PYTHON_EXE`), Icarus
Verilog 13, Yosys (with read_slang), OpenROAD-flow-scripts under
`$FLOW_HOME` and the IHP SG13G2 kit under `PDK_ROOT` come with the machine
image.

## 4. Tree

The folders hold the following.

| path | content |
|---|---|
| spice/ | one hand-written subcircuit a cell, and the top level |
| layout/ | core.tcl, the Magic script that draws kulon_bias and kulon_ref |
| model/ | kulon_loop.sv, the real-number loop model |
| rtl/ | kulon_ctrl.sv, the controller |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks (bias, ota, comp, phase, hold), Tcl command benches (tc, refload, loop, states, offset, match, model, logic, flow) and the Icarus benches of the model and the controller |
| scripts/ | measurement procedures (TC fit, charge balance, count error, residue readout and residue-corrected count, reference load, offset readout, model parameters, gain error, INL, dynamic range, flow reports), bench phase waveforms, the main job's progress (main.tcl), set-up, the layout picture and the datasheet's curves |
| sweeps/ | crossed.toml, block benches at crossed corners (outside CI) |
| tests/ | script tests (`tests/run.tcl`), made-up inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | configurations (kulon.toml for the macro, core.toml for the drawn reference core), locked limits, pending list |
| doc/ | datasheet with its curves, design review table, design notes, layout picture |

The npn13G2 model card is validated for VBE from 0.65 to 0.96 V; the
reference core runs at 0.44 to 0.71 V, so every figure that rests on the
core's VBE (tc, refload, loop, offset, match) rests on the card outside
its validated range.
