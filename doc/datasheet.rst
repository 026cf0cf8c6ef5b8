.. ---------------------------------------------------------------------------
.. datasheet.rst  Kulon-gauge current-sensor macro datasheet
.. ---------------------------------------------------------------------------

Kulon-gauge: low-side battery current sensor
============================================

1. Description
--------------

Kulon-gauge converts the voltage across a 20 mOhm metal shunt into a count
for the Coulomb counter of a power-management chip. A chopped first-order
incremental delta-sigma loop integrates the shunt voltage against a
reference V_REF = dVBE -/+ VBE/lambda, whose temperature coefficient is
trimmed to the shunt's +3500 ppm/C. The count therefore stays in amperes
from -40 to 85 C with one gain trim at 27 C and no temperature sensor. The
analog macro is built on IHP SG13G2 (sg13_lv MOS, npn13G2, rppd, cap_cmim)
and runs from 1.14 to 1.32 V. A synthesisable controller (kulon_ctrl)
starts the macro, calibrates its offset in both chopper states, counts, and
scales the result.

Features:

* full scale +-2.5 A (+-50 mV at 27 C), fixed in amperes over temperature
* 4096-cycle conversions of 16 ms at a 256 kHz clock
* input chopper, fold-node OTA chopper at f_S/16 and system-level chopping
  (SLC) on alternate conversions
* offset calibration at start-up with the input pins opened (CAL)
* 5-bit C_A trim (TA), 3-bit C_B trim (TB) and CTAT polarity (POL), a V_REF
  TC from 2633 to 4696 ppm/C at tt
* extracted reference core (kulon_bias, kulon_ref) drawn with the kit's
  device generators, npn pair in a 3 x 3 common centroid

2. Block diagram
----------------

The macro and its controller are connected as follows.

::

      shunt 20 mOhm                 kulon_adc (analog macro)
   VINP o--+----------------------------------------------------------+
   VINN o--|--+  CAL: pins open   kulon_sc                            |
           v  v  SLC: input swap  C_S (TA) --+                        |
   kulon_bias --PB--> kulon_ref   C_A (TA) --+-- top plates -- C_I --+ |
        |             VBE1,VBE8 --^          |                       | |
        |             VBEC ------> C_B (TB) -> M -> C_br             | |
        +--IOTA--> kulon_ota (input and fold-node choppers) <--------+ |
                        |                                            | |
                        +--> INTP, INTN --> kulon_comp --> kulon_phase --> BIT
   CLK ----------------------------------------------------> kulon_phase
                                                                       |
   kulon_ctrl (logic): RST, CAL, SLC, CHOP --> kulon_adc;  BIT --> count,
                       offset, y = G * D

3. Pins
-------

The macro's pins are listed below. Digital inputs swing between VSSA and
VDDA.

.. list-table::
   :header-rows: 1
   :widths: 12 8 60

   * - Pin
     - Type
     - Function
   * - VDDA, VSSA
     - supply
     - 1.14 to 1.32 V analog supply and ground
   * - VINP, VINN
     - analog in
     - shunt sense lines (Kelvin), common mode within +-0.1 V of VSSA
   * - CLK
     - in
     - 256 kHz conversion clock; phase 1 while high
   * - RST
     - in
     - shorts the integrator; holds BIT low. Released and asserted on a
       rising edge of CLK
   * - CAL
     - in
     - opens both input pins and ties both C_S inputs to VINN
   * - SLC
     - in
     - swaps the input sampling phases (input sign inverted)
   * - CHOP
     - in
     - selects the chopper set (set b when high); taken at the end of
       phase 1
   * - POL
     - in
     - CTAT polarity: 0 subtracts VBE/lambda, 1 adds it
   * - TA[4:0]
     - in
     - C_S and C_A array code, static
   * - TB[2:0]
     - in
     - C_B unit select, 0 turns the CTAT path off, static
   * - BIT
     - out
     - decision of the cycle, valid about 20 ns after the rise of CLK
       until the next rise

The controller's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 52

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - the macro's CLK
   * - rst_n
     - in
     - 1
     - asynchronous power-on reset, active low
   * - bit_in
     - in
     - 1
     - the macro's BIT
   * - gain
     - in
     - 16
     - gain coefficient G, unsigned Q5.11, trimmed at 27 C
   * - adc_rst, adc_cal, adc_slc, adc_chop
     - out
     - 1 each
     - the macro's RST, CAL, SLC and CHOP; RST is high from the start of
       rst_n
   * - y
     - out
     - 21
     - signed result, 10 uA a step once G is trimmed
   * - y_valid
     - out
     - 1
     - one-cycle pulse with each new y
   * - count
     - out
     - 15
     - ones of the last conversion
   * - offset_sum
     - out
     - 16
     - c+ + c- of the calibration (twice the stored offset)
   * - ready
     - out
     - 1
     - calibration done, conversions running

4. Operation
------------

4.1 Conversion
   A conversion starts on the rising edge of CLK that releases RST. In
   each cycle the comparator decides in phase 1 and the input and
   reference charges move into C_I in phase 2. After N cycles the count
   of ones is N (1 + x)/2 with x = V_S / FS_mod, where
   FS_mod = (C_A / C_S) V_REF and V_S = VINP - VINN (SLC = 0). Under
   SLC = 1 the count is N (1 - x)/2. The controller toggles CHOP every
   8 cycles, so a conversion of a multiple of 16 cycles spends equal time
   in each chopper set and the OTA offset cancels.

4.2 Start-up and calibration
   After rst_n the controller holds RST high for 1024 cycles while the
   bias and the reference start. It then runs two 16384-cycle conversions
   with CAL high, SLC = 0 then SLC = 1, and stores O = (c+ + c-)/2.
   Conversions of 4096 cycles follow with SLC alternating. Each gives
   D = s (c - O N / N_cal), s = -1 under SLC, and y = G D. Current in the
   shunt during calibration does not reach the stored offset, because
   CAL opens the pins.

4.3 Timing rules
   RST must change only on a rising edge of CLK; a release inside
   phase 2 moves the DAC lines while P2 is high. CHOP may change only
   within 1 us after a rising edge of CLK and must then stay still until
   10 ns after the next falling edge. CAL and SLC may change only while
   RST is high. The controller meets all three from flip-flops on the
   rising edge of CLK, and its logic bench checks them.

5. Electrical characteristics
-----------------------------

Every figure below comes from the CI run: ``.ci/run`` on a clean clone
of commit f4be50e with an empty HOME, which runs ``signoff run`` on both
configurations. Minimum and maximum are taken over the corners tt
(1.2 V, 27 C), ss_cold (1.14 V, -40 C, slow passives and npn) and ff_hot
(1.32 V, 85 C, fast passives and npn); the corner of each is named where
it is not obvious. The source column says whether a figure comes from the
loop model, from transistors with the extracted reference core and the
other cells as schematics, or from logic.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 8 32

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Source, bench
   * - Supply voltage VDDA
     - 1.14
     - 1.2
     - 1.32
     - V
     - specification
   * - Supply current while converting
     - 1.731
     - 2.372
     - 3.286
     - uA
     - transistors, loop
   * - Conversion time (4096 cycles at 256 kHz)
     -
     - 16.0
     -
     - ms
     - specification
   * - Full scale (input current)
     -
     - +-2.5
     -
     - A
     - specification
   * - Modulator full scale FS_mod at the fixed code, at the corner's temperature
     - 42.11
     - 54.90
     - 66.20
     - mV
     - model, model
   * - Gain error, -40 to 85 C, one trim at 27 C, fixed code, mean of 16 conversions
     - 0.247 (ff_hot)
     - 0.273
     - 0.273 (tt)
     - %
     - model, model
   * - Gain error of a single conversion, same sweep
     - 0.386 (ss_cold)
     - 0.399
     - 0.406 (ff_hot)
     - %
     - model, model
   * - Input offset before calibration, 3 sigma, 16 samples (tt)
     - -912
     - 278 (mean)
     - 1467
     - uV
     - transistors with mismatch, offset
   * - Input offset after calibration, 16 samples (tt)
     - 1.69
     -
     - 3.65
     - uV
     - model with each sample's offsets, offset
   * - INL over +-2.5 A, 33 points
     - 0.0069 (ff_hot)
     - 0.0095
     - 0.0095 (tt)
     - %FS
     - model, model
   * - Dynamic range, 16 ms, referred to +-40 mV
     - 71.56 (ff_hot)
     - 73.70
     - 75.44 (ss_cold)
     - dB
     - model (noise an estimate), model
   * - Thermal noise of a conversion, input-referred
     - 3.28 (ss_cold)
     - 3.91
     - 4.50 (ff_hot)
     - uV rms
     - estimate from .noise and kT/C, model
   * - Quantization error of a conversion, rms
     - 5.94 (ss_cold)
     - 7.57
     - 9.43 (ff_hot)
     - uV rms
     - model (no noise), model
   * - 256-cycle count against the charge balance, 20 mV
     - 0.198 (ss_cold)
     - 0.606
     - 0.606 (tt)
     - counts
     - transistors, loop
   * - The same, corrected by the residue on C_I
     - 0.0065 (ss_cold)
     - 0.0112
     - 0.0112 (tt)
     - counts
     - transistors, loop
   * - Model count against transistor count, 256 cycles, 20 mV
     - 0
     - 0
     - 0
     - counts
     - model and transistors, loop
   * - V_REF TC over the trim codes (tt)
     - 2632.9
     - 3510.1 (fixed code)
     - 4695.9
     - ppm/C
     - extracted core, tc
   * - dVBE of the 1:8 pair at the corner's temperature
     - 42.28 (-40 C)
     - 55.04
     - 66.32 (85 C)
     - mV
     - extracted core, model
   * - dVBE tracking after a 27 C trim, worst of 16 mismatch samples (tt)
     -
     -
     - 0.104
     - %
     - extracted core with mismatch, match
   * - Bias start-up after a supply ramp
     - 38.8 (ff_hot)
     - 53.3
     - 101.1 (ss_cold)
     - us
     - extracted core, bias
   * - OTA phase margin in the integrator, worst configuration
     - 65.75 (tt)
     - 65.75
     - 66.88 (ss_cold)
     - deg
     - schematic, ota
   * - OTA open-loop gain
     - 77.9 (ff_hot)
     - 78.6
     - 80.4 (ss_cold)
     - dB
     - schematic, model (the ota bench, with the switches of kulon_sc, reads 74.7 dB at ff_hot)
   * - Integrator state lost across a chopper flip
     - 43.4 (ss_cold)
     - 64.2
     - 64.2 (tt)
     - ppm
     - schematic, hold


6. Trim
-------

The TC of V_REF is set by the CTAT unit (TB), its polarity (POL) and the
C_A code (TA), which sets lambda = A C_A / C_B. The table below gives the
TC range over TA for each TB and POL (tc bench, extracted core, CI run).

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20

   * - TB
     - POL
     - TC at TA = 0
     - TC at TA = 16
     - TC at TA = 31
   * - 0
     - any
     - 3494.2
     - 3494.2
     - 3494.2
   * - 1
     - 0
     - 3526.1
     - 3515.2
     - 3510.1
   * - 2
     - 0
     - 3551.1
     - 3531.6
     - 3522.5
   * - 3
     - 0
     - 3596.2
     - 3561.1
     - 3544.7
   * - 4
     - 0
     - 3677.8
     - 3614.0
     - 3584.6
   * - 5
     - 0
     - 3829.2
     - 3711.1
     - 3657.2
   * - 6
     - 0
     - 4116.2
     - 3890.6
     - 3790.1
   * - 7
     - 0
     - 4695.9
     - 4236.8
     - 4041.0
   * - 1
     - 1
     - 3462.6
     - 3473.3
     - 3478.3
   * - 2
     - 1
     - 3438.3
     - 3457.2
     - 3466.1
   * - 3
     - 1
     - 3395.5
     - 3428.7
     - 3444.4
   * - 4
     - 1
     - 3321.0
     - 3378.9
     - 3406.4
   * - 5
     - 1
     - 3192.4
     - 3291.7
     - 3339.4
   * - 6
     - 1
     - 2977.8
     - 3143.4
     - 3224.5
   * - 7
     - 1
     - 2632.9
     - 2897.3
     - 3030.7

TC is in ppm/C. The largest step between neighbouring codes inside 3000 to
4000 ppm/C is 15.9 ppm/C.

The fixed code of the gain-error figure is TA = 31, TB = 1, POL = 0. It has
the smallest worst-case gain error over -40 to 85 C on the model's charge
balance (design note 8.2); the code nearest 3500 ppm/C is TB = 0 (CTAT
off), because the kit's dVBE of a 1:8 pair already has a TC of 3494 ppm/C.

7. Typical characteristics
--------------------------

Gain error against temperature after one trim at 27 C, worst of +-0.5,
+-1 and +-2 A at each temperature, fixed code (model, CI run):

.. image:: gain_error.png

INL over +-2.5 A at each corner's temperature, 33 points, each the mean of
16 conversions stepped by LSB/16 (model, CI run):

.. image:: inl.png

TC of V_REF over the trim codes (tc bench, extracted core, tt, CI run):

.. image:: tc_codes.png

Layout of the reference core (kulon_bias left, kulon_ref right), drawn by
layout/core.tcl:

.. image:: core_layout.png

The plots are drawn by ``make plots`` (scripts/plots.tcl, gnuplot) from the
records that the model and tc benches leave in the sign-off run folder; the
layout picture by ``make png`` (scripts/core_png.py) from the GDS.

8. Controller implementation
----------------------------

The controller was taken through the kit's stock OpenROAD flow
(flow/config.mk, flow/constraint.sdc) by the flow bench in the CI run. The
flow times the slow and fast corners with a 5 % derate; every output must
settle within 1 us of the rise of CLK, which sets the setup slack. The
results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - Worst setup slack
     - 998.65 ns
     - slow corner, output window of 1 us
   * - Worst hold slack
     - 0.1235 ns
     - fast corner
   * - DRC and antenna violations after routing
     - 0
     - detailed router and antenna check
   * - Standard cells
     - 3557
     - without fill, 92 of them flip-flops
   * - Cell area
     - 39133 um2
     - 36 % of the core

The logic bench (benches/logic_tb.sv) runs the controller around the loop
model in Icarus over start-up, both calibration conversions and 20
conversions at +1.5, -0.7, 0 and -2.0 A. It made 26928 checks with no
failure, and its reset test found no unknown output bit.

9. Limitations
--------------

* The npn13G2 model card is validated for VBE from 0.65 to 0.96 V. The
  reference core runs its devices at 0.44 to 0.71 V (nA bias), so every
  figure that rests on VBE or dVBE (TC, gain error, full scale) rests on
  the card outside its validated range.
* Gain error, offset after calibration, INL and dynamic range come from
  the loop model, whose parameters come from block runs at the same
  corner. The model leaves out switch leakage on the summing node, the
  reference droop under the switched load (ref_load, at most 0.05 %),
  incomplete settling (ota_settle, at most 8 ppm), side mismatch of the
  capacitor arrays, the OTA's gain over its output swing and the
  comparator's noise and hysteresis (design note 8.1).
* Noise is an estimate: ngspice has no periodic noise analysis, so the
  noise a cycle is kT/C, the OTA's white noise from .noise over its
  closed-loop bandwidth, and the reference noise from .noise (design
  note 8.5).
* The whole loop on transistors is checked over 256 cycles at 20 mV at
  each corner, against the charge balance and against the model; full
  4096-cycle conversions and the controller's own logic in the loop are
  not run on transistors.
