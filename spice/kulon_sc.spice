* ----------------------------------------------------------------------------
* kulon_sc.spice  Switched-capacitor network of the chopped integrator
* ----------------------------------------------------------------------------
* Per side X (P, N): C_S array on BSX, C_A array on BAX, C_B bank on BLX and
* node MX, attenuator C_br from MX to the top plates TX, summing node SX with
* C_I to the integrator output. Arrays use kit cap_cmim, top plate (PLUS) on
* the high-impedance side. Switch: TG = NMOS gate G plus PMOS gate GB.

.subckt kulon_sc VDDA VSSA VINP VINN VBE1 VBE8 VBEC VCMI SP SN INTP INTN
+ P1E P1EB P2E P2EB CA CAB CB CBB EPP EPN ENP ENN R1 R1B R2 R2B B1 B1B B0 B0B
+ RSTI RSTIB TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2

* ---- trim decode (static) -------------------------------------------------
* minimum inverters: trim pins are static, only leakage matters
XMTAI0N  TA0B  TA0  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTAI0P  TA0B  TA0  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTAI1N  TA1B  TA1  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTAI1P  TA1B  TA1  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTAI2N  TA2B  TA2  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTAI2P  TA2B  TA2  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTAI3N  TA3B  TA3  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTAI3P  TA3B  TA3  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTAI4N  TA4B  TA4  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTAI4P  TA4B  TA4  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTBI0N  TB0B  TB0  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTBI0P  TB0B  TB0  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTBI1N  TB1B  TB1  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTBI1P  TB1B  TB1  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTBI2N  TB2B  TB2  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTBI2P  TB2B  TB2  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* TB one-hot select: NAND3 to SELkB, inverter to SELk
* code 1 = 001
XMD1NA   D1A   TB0   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD1NB   D1B   TB1B  D1A  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD1NC   SEL1B TB2B  D1B  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD1PA   SEL1B TB0   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1PB   SEL1B TB1B  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1PC   SEL1B TB2B  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1N    SEL1  SEL1B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS1P    SEL1  SEL1B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* code 2 = 010
XMD2NA   D2A   TB0B  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2NB   D2B   TB1   D2A  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2NC   SEL2B TB2B  D2B  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD2PA   SEL2B TB0B  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD2PB   SEL2B TB1   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD2PC   SEL2B TB2B  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2N    SEL2  SEL2B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS2P    SEL2  SEL2B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* code 3 = 011
XMD3NA   D3A   TB0   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3NB   D3B   TB1   D3A  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3NC   SEL3B TB2B  D3B  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD3PA   SEL3B TB0   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD3PB   SEL3B TB1   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD3PC   SEL3B TB2B  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS3N    SEL3  SEL3B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS3P    SEL3  SEL3B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* code 4 = 100
XMD4NA   D4A   TB0B  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD4NB   D4B   TB1B  D4A  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD4NC   SEL4B TB2   D4B  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD4PA   SEL4B TB0B  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD4PB   SEL4B TB1B  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD4PC   SEL4B TB2   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS4N    SEL4  SEL4B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS4P    SEL4  SEL4B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* code 5 = 101
XMD5NA   D5A   TB0   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD5NB   D5B   TB1B  D5A  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD5NC   SEL5B TB2   D5B  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD5PA   SEL5B TB0   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD5PB   SEL5B TB1B  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD5PC   SEL5B TB2   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS5N    SEL5  SEL5B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS5P    SEL5  SEL5B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* code 6 = 110
XMD6NA   D6A   TB0B  VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD6NB   D6B   TB1   D6A  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD6NC   SEL6B TB2   D6B  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD6PA   SEL6B TB0B  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD6PB   SEL6B TB1   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD6PC   SEL6B TB2   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS6N    SEL6  SEL6B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS6P    SEL6  SEL6B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* code 7 = 111
XMD7NA   D7A   TB0   VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD7NB   D7B   TB1   D7A  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD7NC   SEL7B TB2   D7B  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMD7PA   SEL7B TB0   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD7PB   SEL7B TB1   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD7PC   SEL7B TB2   VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS7N    SEL7  SEL7B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMS7P    SEL7  SEL7B VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- input sampling switches ----------------------------------------------
* NMOS only: pins sit within 0.15 V of ground; 0.6u keeps 300 fF well settled
XMIPP    BSP   EPP   VINP VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMIPN    BSP   EPN   VINN VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMINP    BSN   ENP   VINP VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMINN    BSN   ENN   VINN VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- reference DAC switches (C_A bottoms) ---------------------------------
* TGs: VBE nodes sit at 0.5 to 0.75 V
XMRP1N   BAP   R1    VBE1 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRP1P   BAP   R1B   VBE1 VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRP8N   BAP   R2    VBE8 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRP8P   BAP   R2B   VBE8 VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRN1N   BAN   R2    VBE1 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRN1P   BAN   R2B   VBE1 VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRN8N   BAN   R1    VBE8 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRN8P   BAN   R1B   VBE8 VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- CTAT bank line switches (C_B bottoms) --------------------------------
* P side: B1 to VBEC, B0 to ground; N side the other way round
XMLP1N   BLP   B1    VBEC VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP1P   BLP   B1B   VBEC VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLP0N   BLP   B0    VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN1N   BLN   B0    VBEC VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN1P   BLN   B0B   VBEC VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLN0N   BLN   B1    VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- C_S arrays: 150 fF + 5-bit binary, 4.84 fF LSB ----------------------
* C_S and C_A are the same array on the same code, so FS = V_REF at every TA
XCSP     TP    BSP   cap_cmim w=9.945u l=9.945u mm_ok=1
XCSP0    TP    SSP0  cap_cmim w=1.745u l=1.745u mm_ok=1
XCSP1    TP    SSP1  cap_cmim w=2.485u l=2.485u mm_ok=1
XCSP2    TP    SSP2  cap_cmim w=3.54u  l=3.54u  mm_ok=1
XCSP3    TP    SSP3  cap_cmim w=5.025u l=5.025u mm_ok=1
XCSP4    TP    SSP4  cap_cmim w=7.13u  l=7.13u  mm_ok=1
XCSN     TN    BSN   cap_cmim w=9.945u l=9.945u mm_ok=1
XCSN0    TN    SSN0  cap_cmim w=1.745u l=1.745u mm_ok=1
XCSN1    TN    SSN1  cap_cmim w=2.485u l=2.485u mm_ok=1
XCSN2    TN    SSN2  cap_cmim w=3.54u  l=3.54u  mm_ok=1
XCSN3    TN    SSN3  cap_cmim w=5.025u l=5.025u mm_ok=1
XCSN4    TN    SSN4  cap_cmim w=7.13u  l=7.13u  mm_ok=1

* bit select: bottom to the sampling line, else to ground
XMSP0S   SSP0  TA0   BSP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP0G   SSP0  TA0B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSP1S   SSP1  TA1   BSP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP1G   SSP1  TA1B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSP2S   SSP2  TA2   BSP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP2G   SSP2  TA2B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSP3S   SSP3  TA3   BSP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP3G   SSP3  TA3B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSP4S   SSP4  TA4   BSP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSP4G   SSP4  TA4B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSN0S   SSN0  TA0   BSN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN0G   SSN0  TA0B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSN1S   SSN1  TA1   BSN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN1G   SSN1  TA1B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSN2S   SSN2  TA2   BSN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN2G   SSN2  TA2B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSN3S   SSN3  TA3   BSN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN3G   SSN3  TA3B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSN4S   SSN4  TA4   BSN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSN4G   SSN4  TA4B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- C_A arrays: copy of C_S -----------------------------------------------
XCAP     TP    BAP   cap_cmim w=9.945u l=9.945u mm_ok=1
XCAP0    TP    SAP0  cap_cmim w=1.745u l=1.745u mm_ok=1
XCAP1    TP    SAP1  cap_cmim w=2.485u l=2.485u mm_ok=1
XCAP2    TP    SAP2  cap_cmim w=3.54u  l=3.54u  mm_ok=1
XCAP3    TP    SAP3  cap_cmim w=5.025u l=5.025u mm_ok=1
XCAP4    TP    SAP4  cap_cmim w=7.13u  l=7.13u  mm_ok=1
XCAN     TN    BAN   cap_cmim w=9.945u l=9.945u mm_ok=1
XCAN0    TN    SAN0  cap_cmim w=1.745u l=1.745u mm_ok=1
XCAN1    TN    SAN1  cap_cmim w=2.485u l=2.485u mm_ok=1
XCAN2    TN    SAN2  cap_cmim w=3.54u  l=3.54u  mm_ok=1
XCAN3    TN    SAN3  cap_cmim w=5.025u l=5.025u mm_ok=1
XCAN4    TN    SAN4  cap_cmim w=7.13u  l=7.13u  mm_ok=1

* bit select: TG to the DAC line, else to ground
XMAP0N   SAP0  TA0   BAP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP0P   SAP0  TA0B  BAP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP0G   SAP0  TA0B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAP1N   SAP1  TA1   BAP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP1P   SAP1  TA1B  BAP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP1G   SAP1  TA1B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAP2N   SAP2  TA2   BAP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP2P   SAP2  TA2B  BAP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP2G   SAP2  TA2B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAP3N   SAP3  TA3   BAP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP3P   SAP3  TA3B  BAP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP3G   SAP3  TA3B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAP4N   SAP4  TA4   BAP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP4P   SAP4  TA4B  BAP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP4G   SAP4  TA4B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN0N   SAN0  TA0   BAN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN0P   SAN0  TA0B  BAN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN0G   SAN0  TA0B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN1N   SAN1  TA1   BAN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN1P   SAN1  TA1B  BAN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN1G   SAN1  TA1B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN2N   SAN2  TA2   BAN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN2P   SAN2  TA2B  BAN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN2G   SAN2  TA2B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN3N   SAN3  TA3   BAN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN3P   SAN3  TA3B  BAN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN3G   SAN3  TA3B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMAN4N   SAN4  TA4   BAN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN4P   SAN4  TA4B  BAN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAN4G   SAN4  TA4B  VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- C_B banks: seven geometric units, 1.78 per step -----------------------
* 1.14 um is the smallest MIM; every unit stays on M so C_M holds at any TB
XCBP1    MP    UP1   cap_cmim w=1.14u  l=1.14u  mm_ok=1
XCBP2    MP    UP2   cap_cmim w=1.535u l=1.535u mm_ok=1
XCBP3    MP    UP3   cap_cmim w=2.065u l=2.065u mm_ok=1
XCBP4    MP    UP4   cap_cmim w=2.77u  l=2.77u  mm_ok=1
XCBP5    MP    UP5   cap_cmim w=3.715u l=3.715u mm_ok=1
XCBP6    MP    UP6   cap_cmim w=4.97u  l=4.97u  mm_ok=1
XCBP7    MP    UP7   cap_cmim w=6.645u l=6.645u mm_ok=1
XCBN1    MN    UN1   cap_cmim w=1.14u  l=1.14u  mm_ok=1
XCBN2    MN    UN2   cap_cmim w=1.535u l=1.535u mm_ok=1
XCBN3    MN    UN3   cap_cmim w=2.065u l=2.065u mm_ok=1
XCBN4    MN    UN4   cap_cmim w=2.77u  l=2.77u  mm_ok=1
XCBN5    MN    UN5   cap_cmim w=3.715u l=3.715u mm_ok=1
XCBN6    MN    UN6   cap_cmim w=4.97u  l=4.97u  mm_ok=1
XCBN7    MN    UN7   cap_cmim w=6.645u l=6.645u mm_ok=1

* unit select: TG to the bank line, else to ground
XMUP1N   UP1   SEL1  BLP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP1P   UP1   SEL1B BLP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP1G   UP1   SEL1B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUP2N   UP2   SEL2  BLP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP2P   UP2   SEL2B BLP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP2G   UP2   SEL2B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUP3N   UP3   SEL3  BLP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP3P   UP3   SEL3B BLP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP3G   UP3   SEL3B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUP4N   UP4   SEL4  BLP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP4P   UP4   SEL4B BLP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP4G   UP4   SEL4B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUP5N   UP5   SEL5  BLP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP5P   UP5   SEL5B BLP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP5G   UP5   SEL5B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUP6N   UP6   SEL6  BLP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP6P   UP6   SEL6B BLP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP6G   UP6   SEL6B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUP7N   UP7   SEL7  BLP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP7P   UP7   SEL7B BLP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUP7G   UP7   SEL7B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUN1N   UN1   SEL1  BLN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN1P   UN1   SEL1B BLN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN1G   UN1   SEL1B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUN2N   UN2   SEL2  BLN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN2P   UN2   SEL2B BLN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN2G   UN2   SEL2B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUN3N   UN3   SEL3  BLN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN3P   UN3   SEL3B BLN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN3G   UN3   SEL3B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUN4N   UN4   SEL4  BLN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN4P   UN4   SEL4B BLN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN4G   UN4   SEL4B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUN5N   UN5   SEL5  BLN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN5P   UN5   SEL5B BLN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN5G   UN5   SEL5B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUN6N   UN6   SEL6  BLN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN6P   UN6   SEL6B BLN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN6G   UN6   SEL6B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMUN7N   UN7   SEL7  BLN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN7P   UN7   SEL7B BLN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMUN7G   UN7   SEL7B VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- capacitive T-attenuator -----------------------------------------------
* A = C_M / C_br = 30: C_B' = 0.07 to 2.2 fF from 2 to 67 fF units
XCBRP    TP    MP    cap_cmim w=2.53u  l=2.53u  mm_ok=1
XCBRN    TN    MN    cap_cmim w=2.53u  l=2.53u  mm_ok=1
* shunt part of C_M: 151 fF units + 10 fF C_br + 130 fF + about 10 fF wiring
XCSHP    MP    VSSA  cap_cmim w=9.255u l=9.255u mm_ok=1
XCSHN    MN    VSSA  cap_cmim w=9.255u l=9.255u mm_ok=1

* ---- top-plate switches ---------------------------------------------------
* early phases: tops open before the bottoms move
* 1 um: VCMI sits where a TG is weakest; 70 kOhm at ss_cold puts 46 ns on
* C_S + C_A
XMTPRN   TP    P1E   VCMI VSSA sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMTPRP   TP    P1EB  VCMI VDDA sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMTNRN   TN    P1E   VCMI VSSA sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMTNRP   TN    P1EB  VCMI VDDA sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMTPTN   TP    P2E   SXP  VSSA sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMTPTP   TP    P2EB  SXP  VDDA sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMTNTN   TN    P2E   SXN  VSSA sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMTNTP   TN    P2EB  SXN  VDDA sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* M reset with the tops, so C_br starts each cycle empty
XMMPRN   MP    P1E   VCMI VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMPRP   MP    P1EB  VCMI VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMNRN   MN    P1E   VCMI VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMMNRP   MN    P1EB  VCMI VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- integrating capacitors -----------------------------------------------
* 0.5 pF: a full reference step moves an output by about 0.07 V
XCIP     SXP   INTN  cap_cmim w=18.2u  l=18.2u  mm_ok=1
XCIN     SXN   INTP  cap_cmim w=18.2u  l=18.2u  mm_ok=1

* ---- integrator reset, T-switches -----------------------------------------
* the middle node sits at VCMI when open, so the off switch sees no voltage
* 0.3 um: 800 kOhm in series at VCMI at ss_cold still clears C_I with a
* 0.4 us time constant, and wider gates cost OTA gain at ff_hot
XMRPAN   SXP   RSTI  RMP  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRPAP   SXP   RSTIB RMP  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRPBN   RMP   RSTI  INTN VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRPBP   RMP   RSTIB INTN VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRPCN   RMP   RSTIB VCMI VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRNAN   SXN   RSTI  RMN  VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRNAP   SXN   RSTIB RMN  VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRNBN   RMN   RSTI  INTP VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRNBP   RMN   RSTIB INTP VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRNCN   RMN   RSTIB VCMI VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- OTA input chopper ----------------------------------------------------
* set a straight, set b crossed; the OTA chops its fold nodes with the same
* lines, so the integrator outputs never move with a flip
* 2 um: 30 kOhm at VCMI at ss_cold keeps the pole into the OTA inputs far
* above the 1.8 MHz crossover (design note 6.1)
XMCIPAN  SXP   CA    SP   VSSA sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMCIPAP  SXP   CAB   SP   VDDA sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMCIPBN  SXP   CB    SN   VSSA sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMCIPBP  SXP   CBB   SN   VDDA sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMCINAN  SXN   CA    SN   VSSA sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMCINAP  SXN   CAB   SN   VDDA sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMCINBN  SXN   CB    SP   VSSA sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XMCINBP  SXN   CBB   SP   VDDA sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

* ---- wire estimates -------------------------------------------------------
Cw_bsp   BSP   VSSA  8f
Cw_bsn   BSN   VSSA  8f
Cw_bap   BAP   VSSA  8f
Cw_ban   BAN   VSSA  8f
Cw_blp   BLP   VSSA  6f
Cw_bln   BLN   VSSA  6f
Cw_tp    TP    VSSA  10f
Cw_tn    TN    VSSA  10f
Cw_mp    MP    VSSA  5f
Cw_mn    MN    VSSA  5f
Cw_sxp   SXP   VSSA  5f
Cw_sxn   SXN   VSSA  5f

.ends kulon_sc
