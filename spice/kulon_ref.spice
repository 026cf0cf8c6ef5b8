* ------------------------------------------------------------------
* kulon_ref.spice  1:8 npn13G2 pair and CTAT leg for the reference
* ------------------------------------------------------------------
* Junction areas assume 0.3 um source and drain diffusions.
* selft=0 on every npn: each dissipates under 0.1 uW, under 1 mK of
* self-heating, so the thermal node is left out.

.subckt kulon_ref VDDA VSSA PB PBC VBE1 VBE8 VBEC

* PMOS mirror, unit of kulon_bias
* The legs' current mismatch becomes a dVBE error. W*L=80 um2 keeps it
* small, and L=40u holds gm/I near 9/V (strong inversion), so the error
* scales nearly with T and the 27 C gain trim removes most of it.
XMPA  XA    PB    VDDA  VDDA  sg13_lv_pmos  w=2u  l=40u  ng=1  as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XMPB  XB    PB    VDDA  VDDA  sg13_lv_pmos  w=2u  l=40u  ng=1  as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u
XMPC  XC    PB    VDDA  VDDA  sg13_lv_pmos  w=2u  l=40u  ng=1  as=0.6p  ad=0.6p  ps=4.6u  pd=4.6u

* PMOS cascodes
XMCA  VBE1  PBC   XA    VDDA  sg13_lv_pmos  w=4u  l=2u   ng=1  as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u
XMCB  VBE8  PBC   XB    VDDA  sg13_lv_pmos  w=4u  l=2u   ng=1  as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u
XMCC  VBEC  PBC   XC    VDDA  sg13_lv_pmos  w=4u  l=2u   ng=1  as=1.2p  ad=1.2p  ps=8.6u  pd=8.6u

* single unit
XQ1   VBE1  VBE1  VSSA  VSSA  npn13G2  Nx=1  selft=0

* CTAT leg, single unit
* The C_B lines swing 0.6 V into up to 74 fF each phase. On a leg of their
* own that kick stays off VBE1, and VBE1 and VBE8 carry the same switches.
XQC   VBEC  VBEC  VSSA  VSSA  npn13G2  Nx=1  selft=0

* eight units
XQ8A  VBE8  VBE8  VSSA  VSSA  npn13G2  Nx=1  selft=0
XQ8B  VBE8  VBE8  VSSA  VSSA  npn13G2  Nx=1  selft=0
XQ8C  VBE8  VBE8  VSSA  VSSA  npn13G2  Nx=1  selft=0
XQ8D  VBE8  VBE8  VSSA  VSSA  npn13G2  Nx=1  selft=0
XQ8E  VBE8  VBE8  VSSA  VSSA  npn13G2  Nx=1  selft=0
XQ8F  VBE8  VBE8  VSSA  VSSA  npn13G2  Nx=1  selft=0
XQ8G  VBE8  VBE8  VSSA  VSSA  npn13G2  Nx=1  selft=0
XQ8H  VBE8  VBE8  VSSA  VSSA  npn13G2  Nx=1  selft=0

.ends kulon_ref
