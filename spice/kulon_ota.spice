* ------------------------------------------------------------------
* kulon_ota.spice  Folded-cascode OTA with switched-capacitor CMFB
* ------------------------------------------------------------------

.subckt kulon_ota VDDA VSSA INP INN OUTP OUTN IBIAS P1 P1B P2 P2B VCMI CAB CBB
* two parts, so that a bench can break the CM loop at CMP
XCORE  VDDA VSSA INP INN OUTP OUTN IBIAS VCMI CMP VBP CAB CBB     kulon_ota_core
XCMFB  VDDA VSSA OUTP OUTN P1 P1B P2 P2B VCMI VBP CMP             kulon_ota_cmfb
.ends kulon_ota

* ------------------------------------------------------------------
* Amplifier, bias and VCMI
* ------------------------------------------------------------------
.subckt kulon_ota_core VDDA VSSA INP INN OUTP OUTN IBIAS VCMI CMP VBP CAB CBB

* IBIAS termination, self-cascode
* top matches the output cascode density, so IBIAS is its gate bias
XMBT   IBIAS IBIAS NB0   VSSA  sg13_lv_nmos w=2u    l=2u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* L=20u: NB0 sits near 4 UT, so the sinks stay saturated
XMBB   NB0   IBIAS VSSA  VSSA  sg13_lv_nmos w=0.3u  l=20u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* unit mirrors
XM1T   VBP   IBIAS NB1   VSSA  sg13_lv_nmos w=2u    l=2u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM1B   NB1   IBIAS VSSA  VSSA  sg13_lv_nmos w=0.3u  l=20u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XM2T   VBPC  IBIAS NB2   VSSA  sg13_lv_nmos w=2u    l=2u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM2B   NB2   IBIAS VSSA  VSSA  sg13_lv_nmos w=0.3u  l=20u       as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* PMOS unit, 100 nA
XMBP   VBP   VBP   VDDA  VDDA  sg13_lv_pmos w=2u    l=2u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* PMOS cascode bias, self-cascode
XMCT   VBPC  VBPC  PB2   VDDA  sg13_lv_pmos w=2u    l=1u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* L=4u: fold sources get about 0.14 V
XMCB   PB2   VBPC  VDDA  VDDA  sg13_lv_pmos w=0.3u  l=4u        as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* sink reference, same size as the sinks
XMRP   VBN   VBP   VDDA  VDDA  sg13_lv_pmos w=2u    l=2u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMRN   VBN   VBN   VSSA  VSSA  sg13_lv_nmos w=1u    l=16u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* VCMI source, 200 nA
XMVP   VCMI  VBP   VDDA  VDDA  sg13_lv_pmos w=4u    l=2u   ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
* body at VDDA: the body effect narrows the corner spread of VCMI
XMVD   VSSA  VSSA  VCMI  VDDA  sg13_lv_pmos w=1u    l=3u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 2 pF: 20 fC a half cycle moves VCMI by 10 mV
XCV    VCMI  VSSA  cap_cmim w=36u l=36u

* tail, 8 units
XMTT   TAIL  IBIAS NT    VSSA  sg13_lv_nmos w=16u   l=2u   ng=8 as=3.64p  ad=3.04p  ps=23.64u pd=19.04u
XMTB   NT    IBIAS VSSA  VSSA  sg13_lv_nmos w=2.4u  l=20u  ng=8 as=0.546p ad=0.456p ps=6.64u  pd=5.44u

* input pair, weak inversion
* NMOS input, so that the high-current fold devices are PMOS: at these
* currents the kit's PMOS output resistance is ten times that of NMOS.
XMIP   XN    INP   TAIL  VSSA  sg13_lv_nmos w=10u   l=1u   ng=2 as=3.4p   ad=1.9p   ps=21.36u pd=10.76u
XMIN   XP    INN   TAIL  VSSA  sg13_lv_nmos w=10u   l=1u   ng=2 as=3.4p   ad=1.9p   ps=21.36u pd=10.76u

* fold sources, 2 fixed units and 3 CMFB units
XMFAP  XP    VBP   VDDA  VDDA  sg13_lv_pmos w=4u    l=2u   ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
XMFAN  XN    VBP   VDDA  VDDA  sg13_lv_pmos w=4u    l=2u   ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
XMFBP  XP    CMP   VDDA  VDDA  sg13_lv_pmos w=6u    l=2u   ng=3 as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u
XMFBN  XN    CMP   VDDA  VDDA  sg13_lv_pmos w=6u    l=2u   ng=3 as=1.44p  ad=1.44p  ps=9.44u  pd=9.44u

* output chopper at the fold nodes
* The fold nodes sit about 0.14 V under VDDA, so PMOS alone switch them with
* 1 V of gate drive, a few kOhm against the cascode's 300 kOhm source
* impedance. Chopping here leaves OUTP and OUTN on C_I for good: a chopper
* on the outputs charge-shared them with the integrator at every flip.
XMKAP  XP    CAB   ZP    VDDA  sg13_lv_pmos w=1u    l=0.13u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMKAN  XN    CAB   ZN    VDDA  sg13_lv_pmos w=1u    l=0.13u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMKBP  XP    CBB   ZN    VDDA  sg13_lv_pmos w=1u    l=0.13u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMKBN  XN    CBB   ZP    VDDA  sg13_lv_pmos w=1u    l=0.13u     as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* PMOS cascodes, 100 nA
XMPCP  OUTP  VBPC  ZP    VDDA  sg13_lv_pmos w=2u    l=1u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMPCN  OUTN  VBPC  ZN    VDDA  sg13_lv_pmos w=2u    l=1u        as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* NMOS cascodes, L=8u: the NMOS Early voltage stays near 2 V at any length
XMNCP  OUTP  IBIAS YP    VSSA  sg13_lv_nmos w=4u    l=8u        as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMNCN  OUTN  IBIAS YN    VSSA  sg13_lv_nmos w=4u    l=8u        as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* compensation, sized for the reset loop (beta = 1)
XCOP   OUTP  VSSA  cap_cmim w=3.6u l=3.6u
XCON   OUTN  VSSA  cap_cmim w=3.6u l=3.6u

* output sinks, 100 nA
XMSP   YP    VBN   VSSA  VSSA  sg13_lv_nmos w=1u    l=16u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSN   YN    VBN   VSSA  VSSA  sg13_lv_nmos w=1u    l=16u       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* wire estimates
CwINP  INP   VSSA  2f
CwINN  INN   VSSA  2f
CwXP   XP    VSSA  2f
CwXN   XN    VSSA  2f
CwZP   ZP    VSSA  1f
CwZN   ZN    VSSA  1f
CwTAIL TAIL  VSSA  2f
CwOUTP OUTP  VSSA  3f
CwOUTN OUTN  VSSA  3f
CwVCMI VCMI  VSSA  10f
CwVBP  VBP   VSSA  3f
.ends kulon_ota_core

* ------------------------------------------------------------------
* Switched-capacitor common-mode feedback
* ------------------------------------------------------------------
.subckt kulon_ota_cmfb VDDA VSSA OUTP OUTN P1 P1B P2 P2B VCMI VBP CMP

* sense capacitors
XCCP   OUTP  CMP   cap_cmim w=5u l=5u
XCCN   OUTN  CMP   cap_cmim w=5u l=5u

* refresh capacitors, charged to VCMI - VBP in phi2
XCSP   TP    BP    cap_cmim w=3u l=3u
XCSN   TN    BN    cap_cmim w=3u l=3u

* phi1: refresh capacitors across the sense capacitors
XS1N   OUTP  P1    TP    VSSA  sg13_lv_nmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XS1P   OUTP  P1B   TP    VDDA  sg13_lv_pmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XS2N   OUTN  P1    TN    VSSA  sg13_lv_nmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XS2P   OUTN  P1B   TN    VDDA  sg13_lv_pmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
* CMP sits near VDDA - 0.35 V: PMOS switches only
XS3    CMP   P1B   BP    VDDA  sg13_lv_pmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XS4    CMP   P1B   BN    VDDA  sg13_lv_pmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* phi2: refresh capacitors to VCMI and VBP
XS5N   VCMI  P2    TP    VSSA  sg13_lv_nmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XS5P   VCMI  P2B   TP    VDDA  sg13_lv_pmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XS6N   VCMI  P2    TN    VSSA  sg13_lv_nmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XS6P   VCMI  P2B   TN    VDDA  sg13_lv_pmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XS7    VBP   P2B   BP    VDDA  sg13_lv_pmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u
XS8    VBP   P2B   BN    VDDA  sg13_lv_pmos w=0.3u  l=0.13u     as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* wire estimates
CwCMP  CMP   VSSA  2f
CwTP   TP    VSSA  1f
CwTN   TN    VSSA  1f
CwBP   BP    VSSA  1f
CwBN   BN    VSSA  1f
.ends kulon_ota_cmfb
