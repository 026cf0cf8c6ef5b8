* ----------------------------------------------------------------------------
* kulon_adc.spice  Kulon-gauge converter top level with wire estimates
* ----------------------------------------------------------------------------
* Not a listed leaf: benches include this file after the six cells.

.subckt kulon_adc VDDA VSSA VINP VINN CLK RST CAL SLC POL CHOP
+ TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 BIT

* ---- analog core ----------------------------------------------------------
Xbias   VDDA VSSA PB PBC IOTA                         kulon_bias
Xref    VDDA VSSA PB PBC VBE1 VBE8 VBEC               kulon_ref
Xota    VDDA VSSA SP SN INTP INTN IOTA P1 P1B P2 P2B VCMI CAB CBB
+                                                     kulon_ota
* the integrator inverts: Q = 1 when INTN is above INTP, which calls for a
* reference subtraction
Xcomp   VDDA VSSA INTN INTP STB Q QB                  kulon_comp

* ---- switched-capacitor network -------------------------------------------
Xsc     VDDA VSSA VINP VINN VBE1 VBE8 VBEC VCMI SP SN INTP INTN
+       P1E P1EB P2E P2EB CA CAB CB CBB EPP EPN ENP ENN R1 R1B R2 R2B B1 B1B B0 B0B
+       RSTI RSTIB TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2    kulon_sc

* ---- phase generation -----------------------------------------------------
Xphase  VDDA VSSA CLK Q RST CAL SLC POL CHOP
+       P1 P1B P2 P2B P1E P1EB P2E P2EB STB CA CAB CB CBB EPP EPN ENP ENN
+       R1 R1B R2 R2B B1 B1B B0 B0B RSTI RSTIB BIT     kulon_phase

* ---- wire estimates between blocks ----------------------------------------
* pins run about 200 um from the macro edge
Cw_clk   CLK   VSSA  20f
Cw_rst   RST   VSSA  15f
Cw_cal   CAL   VSSA  15f
Cw_slc   SLC   VSSA  15f
Cw_pol   POL   VSSA  15f
Cw_chop  CHOP  VSSA  15f
Cw_ta0   TA0   VSSA  15f
Cw_ta1   TA1   VSSA  15f
Cw_ta2   TA2   VSSA  15f
Cw_ta3   TA3   VSSA  15f
Cw_ta4   TA4   VSSA  15f
Cw_tb0   TB0   VSSA  15f
Cw_tb1   TB1   VSSA  15f
Cw_tb2   TB2   VSSA  15f
Cw_vinp  VINP  VSSA  20f
Cw_vinn  VINN  VSSA  20f
Cw_bit   BIT   VSSA  15f
* bias lines run 100 um to the reference core and the OTA
Cw_pb    PB    VSSA  10f
Cw_pbc   PBC   VSSA  10f
Cw_iota  IOTA  VSSA  10f
* reference lines run across the C_A arrays (VBE1, VBE8) and the C_B banks
Cw_vbe1  VBE1  VSSA  15f
Cw_vbe8  VBE8  VSSA  15f
Cw_vbec  VBEC  VSSA  15f
Cw_vcmi  VCMI  VSSA  15f
* OTA ports, comparator inputs, decision
Cw_sp    SP    VSSA  4f
Cw_sn    SN    VSSA  4f
* the OTA outputs are the integrator outputs
Cw_intp  INTP  VSSA  12f
Cw_intn  INTN  VSSA  12f
Cw_q     Q     VSSA  3f
* clock and switch drive lines, 50 to 150 um each
Cw_p1    P1    VSSA  5f
Cw_p1b   P1B   VSSA  5f
Cw_p2    P2    VSSA  5f
Cw_p2b   P2B   VSSA  5f
Cw_p1e   P1E   VSSA  10f
Cw_p1eb  P1EB  VSSA  10f
Cw_p2e   P2E   VSSA  10f
Cw_p2eb  P2EB  VSSA  10f
Cw_stb   STB   VSSA  4f
* chopper lines reach the input chopper and the OTA's fold switches
Cw_ca    CA    VSSA  8f
Cw_cab   CAB   VSSA  12f
Cw_cb    CB    VSSA  8f
Cw_cbb   CBB   VSSA  12f
Cw_epp   EPP   VSSA  6f
Cw_epn   EPN   VSSA  6f
Cw_enp   ENP   VSSA  6f
Cw_enn   ENN   VSSA  6f
Cw_r1    R1    VSSA  8f
Cw_r1b   R1B   VSSA  8f
Cw_r2    R2    VSSA  8f
Cw_r2b   R2B   VSSA  8f
Cw_b1    B1    VSSA  8f
Cw_b1b   B1B   VSSA  8f
Cw_b0    B0    VSSA  8f
Cw_b0b   B0B   VSSA  8f
Cw_rsti  RSTI  VSSA  6f
Cw_rstib RSTIB VSSA  6f

.ends kulon_adc
