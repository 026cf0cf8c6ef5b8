* ----------------------------------------------------------------------------
* kulon_phase.spice  Phase generator, chopper lines and switch decode
* ----------------------------------------------------------------------------
* Static CMOS with current-starved delay stages. Every edge of a cycle
* follows CLK within about 20 ns, so the edges of one clock edge fall into
* one window of the loop transient instead of six.

* ---- gates ------------------------------------------------------------------
* junction areas for 0.34 um diffusions; wider devices scale as w

.subckt kulon_phase_inv A Y VDDA VSSA
XMN  Y  A  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP  Y  A  VDDA VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends kulon_phase_inv

* output driver: 40 fF of switch gates and wire in about 1 ns
.subckt kulon_phase_drv A Y VDDA VSSA
XMN  Y  A  VSSA VSSA sg13_lv_nmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP  Y  A  VDDA VDDA sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends kulon_phase_drv

* delay stage: current-starved inverter, about 1.3 ns into the next gate.
* The switching pair is at minimum length, so the input sees about 1 fF and
* its edge does not couple past the rails into Y (design note 4.9). The
* always-on long devices set the ramp current into the MIM load.
.subckt kulon_phase_lag A Y VDDA VSSA
XMN  Y  A    NS   VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP  Y  A    PS   VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* W/L = 0.15/2: a few uA at full gate drive
XMNS NS VDDA VSSA VSSA sg13_lv_nmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMPS PS VSSA VDDA VDDA sg13_lv_pmos w=0.3u  l=2u    as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2 x 2 um MIM, about 6 fF: with the next gate, 1.3 ns to mid-rail
XC   Y  VSSA cap_cmim w=2u l=2u
.ends kulon_phase_lag
* slow falling edge: current-starved pull-down only, the rising edge is a
* plain gate delay; several ns into the next gate
.subckt kulon_phase_slowfall A Y VDDA VSSA
XMN  Y  A    NS   VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP  Y  A    VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* W/L = 0.15/4u: about 1 uA into the MIM load
XMNS NS VDDA VSSA VSSA sg13_lv_nmos w=0.15u l=4u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 3 x 3 um MIM, about 13 fF
XC   Y  VSSA cap_cmim w=3u l=3u
.ends kulon_phase_slowfall
* slow rising edge: current-starved pull-up only
.subckt kulon_phase_slowrise A Y VDDA VSSA
XMN  Y  A    VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP  Y  A    PS   VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* W/L = 0.3/4u
XMPS PS VSSA VDDA VDDA sg13_lv_pmos w=0.3u  l=4u    as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 3 x 3 um MIM, about 13 fF
XC   Y  VSSA cap_cmim w=3u l=3u
.ends kulon_phase_slowrise

.subckt kulon_phase_nor2 A B Y VDDA VSSA
XMNA Y  A  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB Y  B  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA M  A  VDDA VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPB Y  B  M    VDDA sg13_lv_pmos w=0.6u  l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends kulon_phase_nor2

.subckt kulon_phase_nor3 A B C Y VDDA VSSA
XMNA Y  A  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB Y  B  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC Y  C  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA M1 A  VDDA VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPB M2 B  M1   VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPC Y  C  M2   VDDA sg13_lv_pmos w=0.9u  l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
.ends kulon_phase_nor3

.subckt kulon_phase_nor4 A B C D Y VDDA VSSA
XMNA Y  A  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB Y  B  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNC Y  C  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMND Y  D  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA M1 A  VDDA VDDA sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPB M2 B  M1   VDDA sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPC M3 C  M2   VDDA sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMPD Y  D  M3   VDDA sg13_lv_pmos w=1.2u  l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends kulon_phase_nor4

.subckt kulon_phase_nand2 A B Y VDDA VSSA
XMNA M  A  VSSA VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNB Y  B  M    VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPA Y  A  VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB Y  B  VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kulon_phase_nand2

* transmission gate, on while S is high
.subckt kulon_phase_tg A Y S SB VDDA VSSA
XMN  A  S  Y    VSSA sg13_lv_nmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP  A  SB Y    VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kulon_phase_tg

* ---- phase generator --------------------------------------------------------

.subckt kulon_phase VDDA VSSA CLK Q RST CAL SLC POL CHOP P1 P1B P2 P2B P1E P1EB P2E P2EB
+ STB CA CAB CB CBB EPP EPN ENP ENN R1 R1B R2 R2B B1 B1B B0 B0B RSTI RSTIB BIT

* clock input
Xck1   CLK   CLKB   VDDA VSSA         kulon_phase_inv
Xck2   CLKB  CLKI   VDDA VSSA         kulon_phase_inv

* non-overlap: each phase starts once the other's bottom line has fallen
Xn1    CLKB  P2     F1   VDDA VSSA    kulon_phase_nor2
Xn2    CLKI  P1     F2   VDDA VSSA    kulon_phase_nor2

* bottom phases: two lag stages behind the gate, so that the top
* phases of the same gate always fall first
Xd1a   F1    F1A    VDDA VSSA         kulon_phase_lag
Xd1b   F1A   F1D    VDDA VSSA         kulon_phase_lag
Xl1b   F1D   P1B    VDDA VSSA         kulon_phase_drv
Xl1    P1B   P1     VDDA VSSA         kulon_phase_drv
Xd2a   F2    F2A    VDDA VSSA         kulon_phase_lag
Xd2b   F2A   F2D    VDDA VSSA         kulon_phase_lag
Xl2b   F2D   P2B    VDDA VSSA         kulon_phase_drv
Xl2    P2B   P2     VDDA VSSA         kulon_phase_drv

* top phases: rise after the bottom phase, fall with the gate
Xe1n   F1    P1     E1B  VDDA VSSA    kulon_phase_nand2
Xe1    E1B   P1E    VDDA VSSA         kulon_phase_drv
Xe1b   P1E   P1EB   VDDA VSSA         kulon_phase_drv
Xe2n   F2    P2     E2B  VDDA VSSA    kulon_phase_nand2
Xe2    E2B   P2E    VDDA VSSA         kulon_phase_drv
Xe2b   P2E   P2EB   VDDA VSSA         kulon_phase_drv

* comparator strobe: phase 1, so the integrator has been let go
* No strobe while RST holds the integrator at zero: a balanced StrongARM
* decides nothing useful there and only wastes its regeneration current.
Xs1    P1B   RST    STB  VDDA VSSA    kulon_phase_nor2

* DAC phase: phase 1 once the comparator has had time to decide
Xv1    P1    V1     VDDA VSSA         kulon_phase_slowfall
Xv2    V1    DV     VDDA VSSA         kulon_phase_slowrise
Xpd    P1    DV     P1DB VDDA VSSA    kulon_phase_nand2
Xpdi   P1DB  P1D    VDDA VSSA         kulon_phase_inv

* decision: the comparator's set-reset latch holds d from its decision in
* phase 1 to the next strobe, so BIT and the DAC lines share one latch
* DB is held low in reset, because nothing sets the comparator's latch
* before the first strobe (design note 4.10)
Xq1    Q     RST    DB   VDDA VSSA    kulon_phase_nor2
Xq2    DB    D      VDDA VSSA         kulon_phase_inv
* BIT held low during reset
Xbit   DB    RST    BIT  VDDA VSSA    kulon_phase_nor2

* reference DAC lines: R1 = d ? P2 : P1D, R2 = d ? P1D : P2
Xr1a   P2    R1     D    DB  VDDA VSSA kulon_phase_tg
Xr1b   P1D   R1     DB   D   VDDA VSSA kulon_phase_tg
Xr1c   P2B   R1B    D    DB  VDDA VSSA kulon_phase_tg
Xr1d   P1DB  R1B    DB   D   VDDA VSSA kulon_phase_tg
Xr2a   P1D   R2     D    DB  VDDA VSSA kulon_phase_tg
Xr2b   P2    R2     DB   D   VDDA VSSA kulon_phase_tg
Xr2c   P1DB  R2B    D    DB  VDDA VSSA kulon_phase_tg
Xr2d   P2B   R2B    DB   D   VDDA VSSA kulon_phase_tg

* CTAT bank lines: e = d xor POL, so B1 = POL ? R1 : R2 and B0 the other
Xpol   POL   POLB   VDDA VSSA         kulon_phase_inv
Xb1a   R2    B1     POLB POL VDDA VSSA kulon_phase_tg
Xb1b   R1    B1     POL  POLB VDDA VSSA kulon_phase_tg
Xb1c   R2B   B1B    POLB POL VDDA VSSA kulon_phase_tg
Xb1d   R1B   B1B    POL  POLB VDDA VSSA kulon_phase_tg
Xb0a   R1    B0     POLB POL VDDA VSSA kulon_phase_tg
Xb0b   R2    B0     POL  POLB VDDA VSSA kulon_phase_tg
Xb0c   R1B   B0B    POLB POL VDDA VSSA kulon_phase_tg
Xb0d   R2B   B0B    POL  POLB VDDA VSSA kulon_phase_tg

* chopper lines, break before make
* The flip is let through only once CLK and P1E have fallen and before P1
* falls, when the OTA has settled through phase 1 and the summing nodes
* float: a flip while the OTA still recovers from the strobe swaps the
* charge on its input gates between the sides (design note 7.1). CHOP
* itself may change with the rise of CLK. Each set's NOR is gated by the
* NMOS line of the other set, which that set's chain drives last, so a set
* turns on only once both gates of the other are off; outside the window
* the pair holds its state. RST forces set a.
Xcen   CLKI  P1E  P1B  RST  CEN  VDDA VSSA kulon_phase_nor4
Xceb   CEN   CENB   VDDA VSSA         kulon_phase_inv
Xcki   CHOP  CHOPB  VDDA VSSA         kulon_phase_inv
Xcs    CHOPB CENB   CS   VDDA VSSA    kulon_phase_nor2
Xcr    CHOP  CENB   CR   VDDA VSSA    kulon_phase_nor2
Xcna   CS    CB     NA   VDDA VSSA    kulon_phase_nor2
Xcnb   CR    CA    RST  NB  VDDA VSSA kulon_phase_nor3
Xca1   NA    CAB    VDDA VSSA         kulon_phase_drv
Xca2   CAB   CA     VDDA VSSA         kulon_phase_drv
Xcb1   NB    CBB    VDDA VSSA         kulon_phase_drv
Xcb2   CBB   CB     VDDA VSSA         kulon_phase_drv

* integrator reset
Xrst1  RST   RSTIB  VDDA VSSA         kulon_phase_drv
Xrst2  RSTIB RSTI   VDDA VSSA         kulon_phase_drv

* input sampling enables (static selects)
* normal: EPP = ENN = P1, EPN = ENP = P2; SLC swaps P1 and P2;
* CAL: P side held on VINN, VINP open
Xslc   SLC   SLCB   VDDA VSSA         kulon_phase_inv
Xcal   CAL   CALB   VDDA VSSA         kulon_phase_inv
Xsa1   P1    SX1    SLCB SLC  VDDA VSSA kulon_phase_tg
Xsa2   P2    SX1    SLC  SLCB VDDA VSSA kulon_phase_tg
Xsb1   P2    SX2    SLCB SLC  VDDA VSSA kulon_phase_tg
Xsb2   P1    SX2    SLC  SLCB VDDA VSSA kulon_phase_tg
Xepp   SX1   EPP    CALB CAL  VDDA VSSA kulon_phase_tg
XMpp0  EPP   CAL    VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xenn   SX1   ENN    CALB CAL  VDDA VSSA kulon_phase_tg
XMnn1  ENN   CALB   VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xepn   SX2   EPN    CALB CAL  VDDA VSSA kulon_phase_tg
XMpn1  EPN   CALB   VDDA VDDA sg13_lv_pmos w=0.3u  l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xenp   SX2   ENP    CALB CAL  VDDA VSSA kulon_phase_tg
XMnp0  ENP   CAL    VSSA VSSA sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire estimates of the internal lines
Cw_clkb  CLKB  VSSA  2f
Cw_clki  CLKI  VSSA  2f
Cw_f1    F1    VSSA  2f
Cw_f2    F2    VSSA  2f
Cw_e1b   E1B   VSSA  2f
Cw_e2b   E2B   VSSA  2f
Cw_chopb CHOPB VSSA  2f
Cw_cen   CEN   VSSA  2f
Cw_cenb  CENB  VSSA  2f
Cw_cs    CS    VSSA  2f
Cw_cr    CR    VSSA  2f
Cw_na    NA    VSSA  2f
Cw_nb    NB    VSSA  2f
Cw_p1d   P1D   VSSA  3f
Cw_p1db  P1DB  VSSA  3f
Cw_d     D     VSSA  4f
Cw_db    DB    VSSA  4f
Cw_sx1   SX1   VSSA  2f
Cw_sx2   SX2   VSSA  2f

.ends kulon_phase
