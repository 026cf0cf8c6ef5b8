* ------------------------------------------------------------------
* kulon_comp.spice  StrongARM comparator with set-reset latch
* ------------------------------------------------------------------
.subckt kulon_comp VDDA VSSA INP INN CLK Q QB

* tail
XM0   TAIL  CLK   VSSA  VSSA  sg13_lv_nmos  w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* input pair
* 4 um2 each: the pair's share of the offset near 2.8 mV sigma
XM1   XP    INP   TAIL  VSSA  sg13_lv_nmos  w=4u    l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XM2   XN    INN   TAIL  VSSA  sg13_lv_nmos  w=4u    l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

* regenerative latch
* L=0.4u: the latch's share of the offset
XM3   OUTN  OUTP  XP    VSSA  sg13_lv_nmos  w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM4   OUTP  OUTN  XN    VSSA  sg13_lv_nmos  w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM5   OUTN  OUTP  VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XM6   OUTP  OUTN  VDDA  VDDA  sg13_lv_pmos  w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* precharge while CLK is low
* XP and XN are precharged too, so no charge is left from the last decision. PMOS at
* L=0.2u leak a quarter of L=0.13u at 85 C.
XM7   OUTN  CLK   VDDA  VDDA  sg13_lv_pmos  w=0.3u  l=0.2u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8   OUTP  CLK   VDDA  VDDA  sg13_lv_pmos  w=0.3u  l=0.2u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9   XP    CLK   VDDA  VDDA  sg13_lv_pmos  w=0.3u  l=0.2u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10  XN    CLK   VDDA  VDDA  sg13_lv_pmos  w=0.3u  l=0.2u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffers
* The latch loads OUTP and OUTN through inverters: a NAND latch on them loads the two sides
* unequally by its state and gave about 2 mV of hysteresis.
XM11  SET   OUTN  VDDA  VDDA  sg13_lv_pmos  w=0.3u  l=0.2u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12  SET   OUTN  VSSA  VSSA  sg13_lv_nmos  w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM13  RESET OUTP  VDDA  VDDA  sg13_lv_pmos  w=0.3u  l=0.2u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14  RESET OUTP  VSSA  VSSA  sg13_lv_nmos  w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* set-reset latch
XM15  QBP   SET   VDDA  VDDA  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM16  QB    Q     QBP   VDDA  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM17  QB    SET   VSSA  VSSA  sg13_lv_nmos  w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM18  QB    Q     VSSA  VSSA  sg13_lv_nmos  w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM19  QP    RESET VDDA  VDDA  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM20  Q     QB    QP    VDDA  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM21  Q     RESET VSSA  VSSA  sg13_lv_nmos  w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM22  Q     QB    VSSA  VSSA  sg13_lv_nmos  w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimates
CwXP    XP    VSSA  0.3f
CwXN    XN    VSSA  0.3f
CwOUTP  OUTP  VSSA  0.5f
CwOUTN  OUTN  VSSA  0.5f
CwTAIL  TAIL  VSSA  0.3f
CwSET   SET   VSSA  2f
CwRESET RESET VSSA  2f
CwQB    QB    VSSA  2f

.ends kulon_comp
