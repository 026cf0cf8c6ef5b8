* ------------------------------------------------------------------
* kulon_bias.spice  npn13G2 PTAT current generator with cascoded mirror
* ------------------------------------------------------------------
* Junction areas assume 0.3 um source and drain diffusions.
* selft=0 on every npn: each dissipates under 0.1 uW, under 1 mK of
* self-heating, so the thermal node is left out.

.subckt kulon_bias VDDA VSSA PB PBC IOTA

* PMOS mirror, unit W=2u L=40u
* L=40u: strong inversion at 80 nA, W*L=80 um2 for kulon_ref matching
XMP1  X1    PB    VDDA  VDDA  sg13_lv_pmos  w=2u    l=40u  ng=1  as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u
XMP2  X2    PB    VDDA  VDDA  sg13_lv_pmos  w=2u    l=40u  ng=1  as=0.6p   ad=0.6p   ps=4.6u  pd=4.6u
* W=2.5u: 1.25 units for IOTA
XMP3  X3    PB    VDDA  VDDA  sg13_lv_pmos  w=2.5u  l=40u  ng=1  as=0.75p  ad=0.75p  ps=5.6u  pd=5.6u

* PMOS cascodes
* W/L=2: near weak inversion, low VSG
XMC1  VB    PBC   X1    VDDA  sg13_lv_pmos  w=4u    l=2u   ng=1  as=1.2p   ad=1.2p   ps=8.6u  pd=8.6u
XMC2  PB    PBC   X2    VDDA  sg13_lv_pmos  w=4u    l=2u   ng=1  as=1.2p   ad=1.2p   ps=8.6u  pd=8.6u
XMC3  IOTA  PBC   X3    VDDA  sg13_lv_pmos  w=4u    l=2u   ng=1  as=1.2p   ad=1.2p   ps=8.6u  pd=8.6u

* cascode gate diode
* W/L=1/200 at a quarter of the leg current: 0.2 to 0.3 V across the mirror
XMD   PBC   PBC   VDDA  VDDA  sg13_lv_pmos  w=0.3u  l=60u  ng=1  as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u

* npn core, Q1 single unit
XQ1   VB    VB    VSSA  VSSA  npn13G2  Nx=1  selft=0

* Q2, eight units into the mirror diode
XQ2A  PB    VB    E2    VSSA  npn13G2  Nx=1  selft=0
XQ2B  PB    VB    E2    VSSA  npn13G2  Nx=1  selft=0
XQ2C  PB    VB    E2    VSSA  npn13G2  Nx=1  selft=0
XQ2D  PB    VB    E2    VSSA  npn13G2  Nx=1  selft=0
XQ2E  PB    VB    E2    VSSA  npn13G2  Nx=1  selft=0
XQ2F  PB    VB    E2    VSSA  npn13G2  Nx=1  selft=0
XQ2G  PB    VB    E2    VSSA  npn13G2  Nx=1  selft=0
XQ2H  PB    VB    E2    VSSA  npn13G2  Nx=1  selft=0

* Q2, two more units sink the cascode gate diode current
XQ2J  PBC   VB    E2    VSSA  npn13G2  Nx=1  selft=0
XQ2K  PBC   VB    E2    VSSA  npn13G2  Nx=1  selft=0

* PTAT resistor
* Carries ten Q2 units, 1.25 leg currents: 2075 squares set 80 nA a leg
* 21 segments of 99 squares
XR1   E2    R1    VSSA  rppd  w=0.5u  l=50u  b=0
XR2   R1    R2    VSSA  rppd  w=0.5u  l=50u  b=0
XR3   R2    R3    VSSA  rppd  w=0.5u  l=50u  b=0
XR4   R3    R4    VSSA  rppd  w=0.5u  l=50u  b=0
XR5   R4    R5    VSSA  rppd  w=0.5u  l=50u  b=0
XR6   R5    R6    VSSA  rppd  w=0.5u  l=50u  b=0
XR7   R6    R7    VSSA  rppd  w=0.5u  l=50u  b=0
XR8   R7    R8    VSSA  rppd  w=0.5u  l=50u  b=0
XR9   R8    R9    VSSA  rppd  w=0.5u  l=50u  b=0
XR10  R9    R10   VSSA  rppd  w=0.5u  l=50u  b=0
XR11  R10   R11   VSSA  rppd  w=0.5u  l=50u  b=0
XR12  R11   R12   VSSA  rppd  w=0.5u  l=50u  b=0
XR13  R12   R13   VSSA  rppd  w=0.5u  l=50u  b=0
XR14  R13   R14   VSSA  rppd  w=0.5u  l=50u  b=0
XR15  R14   R15   VSSA  rppd  w=0.5u  l=50u  b=0
XR16  R15   R16   VSSA  rppd  w=0.5u  l=50u  b=0
XR17  R16   R17   VSSA  rppd  w=0.5u  l=50u  b=0
XR18  R17   R18   VSSA  rppd  w=0.5u  l=50u  b=0
XR19  R18   R19   VSSA  rppd  w=0.5u  l=50u  b=0
XR20  R19   R20   VSSA  rppd  w=0.5u  l=50u  b=0
XR21  R20   VSSA  VSSA  rppd  w=0.5u  l=50u  b=0

* start-up
* In the dead state PB sits near VDDA, QD holds SG at VB and MSU drives
* microamperes into VB. Once the loop runs, PB falls to 0.33 V above VB
* (ff_hot) or below it (ss_cold), QD turns off, MSS lifts SG to VDDA and
* the leg draws under 0.5 nA.
XMSS  SG    PB    VDDA  VDDA  sg13_lv_pmos  w=0.3u  l=10u  ng=1  as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XQD   SG    PB    VB    VSSA  npn13G2  Nx=1  selft=0
* L=2u: microamperes into VB at ss_cold
XMSU  VB    SG    VDDA  VDDA  sg13_lv_pmos  w=0.3u  l=2u   ng=1  as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u

.ends kulon_bias
