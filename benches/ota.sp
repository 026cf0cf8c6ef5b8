* Kulon-gauge OTA bench: loop gains in kulon_sc, phase 2 settling and supply current
* ------------------------------------------------------------------
* ota.sp  Loop gains, settling and current of kulon_ota in kulon_sc
* ------------------------------------------------------------------

* probe amplitudes, stepped by alterparam
.param dmv=0 dmi=0 cmv=0 cmi=0
* DC-only inductors: 1 H while the integrator runs, since a dozen 1e15 H
* inductors stall the first transient steps; 1e15 H for the AC runs
.param lbig=1

* supply and IBIAS stand-in
* The stand-in is a PTAT current mirrored by PMOS drains, as kulon_bias delivers it.
Vdd    vdda  0     {vdd}
Bptat  bref  0     I=100n*(temper+273.15)/300.15
XMREF  bref  bref  vdda  vdda  sg13_lv_pmos w=2u l=4u

* ------------------------------------------------------------------
* Reference and input stand-ins
* ------------------------------------------------------------------
* VBE1 follows -1.6 mV/K and dVBE = 55 mV at 27 C, as kulon_ref gives them.
* 10 kOhm stands for a settled reference, so that the settling figure
* holds the integrator alone.
* Input pins: 40 mV across the shunt at the corner's common mode, through
* 50 Ohm of pad and wire.
.subckt stimuli vbe1 vbe8 vbec vinp vinn
Bvbe1  s1    0     V=0.600-1.6m*(temper-27)
Bvbe8  s8    0     V=0.600-1.6m*(temper-27)-55m*(temper+273.15)/300.15
Rvbe1  s1    vbe1  10k
Rvbe8  s8    vbe8  10k
Rvbec  s1    vbec  10k
Vinp   sp    0     {vicm+20m}
Vinn   sn    0     {vicm-20m}
Rinp   sp    vinp  50
Rinn   sn    vinn  50
.ends stimuli

* ------------------------------------------------------------------
* Switches of kulon_sc around the OTA
* ------------------------------------------------------------------
* Copies of the input chopper, reset and top-plate switches of kulon_sc, with
* its sizes: four snapshots of the whole network would quadruple the
* transient's device count. These widths must follow kulon_sc.
.param wchop=2u wrst=0.3u wtop=1u

.subckt tg a b on onb vdda w=0.3u
XMN    a     on    b     0     sg13_lv_nmos w={w} l=0.13u as={w*0.34u} ad={w*0.34u} ps={2*w+0.68u} pd={2*w+0.68u}
XMP    a     onb   b     vdda  sg13_lv_pmos w={w} l=0.13u as={w*0.34u} ad={w*0.34u} ps={2*w+0.68u} pd={2*w+0.68u}
.ends tg

* set a straight, set b crossed
.subckt chopper xp xn yp yn ca cab cb cbb vdda w=0.3u
Xa     xp    yp    ca    cab   vdda  tg w={w}
Xb     xp    yn    cb    cbb   vdda  tg w={w}
Xc     xn    yn    ca    cab   vdda  tg w={w}
Xd     xn    yp    cb    cbb   vdda  tg w={w}
.ends chopper

.subckt tswitch a b mid vcmi on onb vdda w=0.3u
Xa     a     mid   on    onb   vdda  tg w={w}
Xb     mid   b     on    onb   vdda  tg w={w}
XMC    mid   onb   vcmi  0     sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends tswitch

* ------------------------------------------------------------------
* OTA in the integrator, one switch state
* ------------------------------------------------------------------
* phase=1: tops on VCMI, CMFB refresh capacitors on the outputs; phase=2:
* tops (C_S + C_A + C_br at TA = 31) on the summing nodes, refresh
* capacitors on VCMI and VBP. reset=1 closes the T-switches. Both choppers
* in set a.
* The SC-CMFB runs continuously through its sense capacitors, so the AC
* snapshot of either phase holds the CM loop; both snapshots are evaluated.
.subckt integrator vdda bref phase=1 reset=0
.param vp1={phase < 1.5 ? vdd : 0}
.param vrs={reset > 0.5 ? vdd : 0}

* bias and phases
XMI    ibias bref  vdda  vdda  sg13_lv_pmos w=2u l=4u
Vp1    p1    0     {vp1}
Vp1b   p1b   0     {vdd-vp1}
Vp2    p2    0     {vdd-vp1}
Vp2b   p2b   0     {vp1}
Vrs    rsti  0     {vrs}
Vrsb   rstib 0     {vdd-vrs}

* OTA as its two parts, so the bench reaches the CMFB node; fold switches in
* set a
XC     vdda 0 inp inn intp intn ibias vcmi cmpa vbp 0 vdda      kulon_ota_core
XF     vdda 0 intp intn p1 p1b p2 p2b vcmi vbp cmpb             kulon_ota_cmfb

* CM loop break at the CMFB node
Vcm    cmpa  cmpb  dc 0 ac {cmv}
Icm    0     cmpa  dc 0 ac {cmi}
* DC law of the settled SC-CMFB: out CM - CMP = VCMI - VBP; open above 1 Hz
Ecm    cmdc  0     vol='v(vbp)+(v(intp)+v(intn))/2-v(vcmi)'
Lcm    cmdc  cmpa  {lbig}

* differential loop break between the input chopper and the OTA
Vdp    inp   retp  dc 0 ac {dmv}
Vdn    inn   retn  dc 0 ac {-dmv}
Idp    0     inp   dc 0 ac {dmi}
Idn    0     inn   dc 0 ac {-dmi}

* C_I, reset, summing nodes, input chopper
XCIP   sxp   intn  cap_cmim w=18.2u l=18.2u
XCIN   sxn   intp  cap_cmim w=18.2u l=18.2u
XRP    sxp   intn  rmp   vcmi rsti rstib vdda                tswitch w={wrst}
XRN    sxn   intp  rmn   vcmi rsti rstib vdda                tswitch w={wrst}
XCI    sxp   sxn   retp  retn  vdda 0 0 vdda vdda             chopper w={wchop}
* C_I closed at DC: INTN, C_I, SXP; INTP, C_I, SXN
LIp    intn  sxp   {lbig}
LIn    intp  sxn   {lbig}

* top plates: on VCMI in phase 1, on the summing nodes in phase 2
XTPR   tp    vcmi  p1 p1b vdda                                tg w={wtop}
XTNR   tn    vcmi  p1 p1b vdda                                tg w={wtop}
XTPT   tp    sxp   p2 p2b vdda                                tg w={wtop}
XTNT   tn    sxn   p2 p2b vdda                                tg w={wtop}
Csp    tp    0     0.65p
Csn    tn    0     0.65p

* comparator inputs, strobe low
XQ     vdda 0 intn intp 0 q qb                                  kulon_comp

* wire estimates of kulon_sc and between the blocks
Cwtp   tp    0     10f
Cwtn   tn    0     10f
Cwxp   sxp   0     5f
Cwxn   sxn   0     5f
Cwsp   retp  0     4f
Cwsn   retn  0     4f
Cwip   intp  0     12f
Cwin   intn  0     12f
Cwvc   vcmi  0     15f
.ends integrator

Xphi1  vdda bref integrator phase=1 reset=0
Xphi2  vdda bref integrator phase=2 reset=0
Xrst1  vdda bref integrator phase=1 reset=1
Xrst2  vdda bref integrator phase=2 reset=1

* ------------------------------------------------------------------
* Phase 2 charge transfer in kulon_sc
* ------------------------------------------------------------------
* Cycle 0 resets C_I, cycles 1 and 2 each move about 29 fC a side and
* cycle 3 stretches its phase 2 to four times its length, so that the
* integrator's settled value follows the point where P2E would fall. The
* chopper flips at the end of each phase 1 after the reset, so every
* transfer starts 15 to 20 ns after a flip.
* d = 0 with VINP above VINN: input and reference charges add, the largest
* step the loop can take.
.param per=3.90625u half={per/2} gap=10n lead=5n edge=2n
.param late=60n long={4*half}
.param tend={3*per+half+long}
Vddt   vddt  0     {vdd}
XMT    tbias bref  vddt  vddt  sg13_lv_pmos w=2u l=4u
Xtst   tvbe1 tvbe8 tvbec tvinp tvinn                                 stimuli

* phases: bottom phases P1, P2 with a 10 ns gap; top phases P1E, P2E inside
* them by 5 ns; P1D 60 ns after P1; RST falls 30 ns before the end of cycle 0
Vs1    s1    0     pwl(0 {vdd} {half-gap} {vdd} {half-gap+edge} 0
+                      {per} 0 {per+edge} {vdd} {per+half-gap} {vdd} {per+half-gap+edge} 0
+                      {2*per} 0 {2*per+edge} {vdd} {2*per+half-gap} {vdd} {2*per+half-gap+edge} 0
+                      {3*per} 0 {3*per+edge} {vdd} {3*per+half-gap} {vdd} {3*per+half-gap+edge} 0)
Vs1b   s1b   0     pwl(0 0 {half-gap} 0 {half-gap+edge} {vdd}
+                      {per} {vdd} {per+edge} 0 {per+half-gap} 0 {per+half-gap+edge} {vdd}
+                      {2*per} {vdd} {2*per+edge} 0 {2*per+half-gap} 0 {2*per+half-gap+edge} {vdd}
+                      {3*per} {vdd} {3*per+edge} 0 {3*per+half-gap} 0 {3*per+half-gap+edge} {vdd})
Vs1e   s1e   0     pwl(0 {vdd} {half-gap-lead-edge} {vdd} {half-gap-lead} 0
+                      {per+lead} 0 {per+lead+edge} {vdd} {per+half-gap-lead-edge} {vdd} {per+half-gap-lead} 0
+                      {2*per+lead} 0 {2*per+lead+edge} {vdd} {2*per+half-gap-lead-edge} {vdd} {2*per+half-gap-lead} 0
+                      {3*per+lead} 0 {3*per+lead+edge} {vdd} {3*per+half-gap-lead-edge} {vdd} {3*per+half-gap-lead} 0)
Vs1eb  s1eb  0     pwl(0 0 {half-gap-lead-edge} 0 {half-gap-lead} {vdd}
+                      {per+lead} {vdd} {per+lead+edge} 0 {per+half-gap-lead-edge} 0 {per+half-gap-lead} {vdd}
+                      {2*per+lead} {vdd} {2*per+lead+edge} 0 {2*per+half-gap-lead-edge} 0 {2*per+half-gap-lead} {vdd}
+                      {3*per+lead} {vdd} {3*per+lead+edge} 0 {3*per+half-gap-lead-edge} 0 {3*per+half-gap-lead} {vdd})
Vs1d   s1d   0     pwl(0 {vdd} {half-gap} {vdd} {half-gap+edge} 0
+                      {per+late} 0 {per+late+edge} {vdd} {per+half-gap} {vdd} {per+half-gap+edge} 0
+                      {2*per+late} 0 {2*per+late+edge} {vdd} {2*per+half-gap} {vdd} {2*per+half-gap+edge} 0
+                      {3*per+late} 0 {3*per+late+edge} {vdd} {3*per+half-gap} {vdd} {3*per+half-gap+edge} 0)
Vs1db  s1db  0     pwl(0 0 {half-gap} 0 {half-gap+edge} {vdd}
+                      {per+late} {vdd} {per+late+edge} 0 {per+half-gap} 0 {per+half-gap+edge} {vdd}
+                      {2*per+late} {vdd} {2*per+late+edge} 0 {2*per+half-gap} 0 {2*per+half-gap+edge} {vdd}
+                      {3*per+late} {vdd} {3*per+late+edge} 0 {3*per+half-gap} 0 {3*per+half-gap+edge} {vdd})
Vs2    s2    0     pwl(0 0 {half} 0 {half+edge} {vdd} {per-gap} {vdd} {per-gap+edge} 0
+                      {per+half} 0 {per+half+edge} {vdd} {2*per-gap} {vdd} {2*per-gap+edge} 0
+                      {2*per+half} 0 {2*per+half+edge} {vdd} {3*per-gap} {vdd} {3*per-gap+edge} 0
+                      {3*per+half} 0 {3*per+half+edge} {vdd})
Vs2b   s2b   0     pwl(0 {vdd} {half} {vdd} {half+edge} 0 {per-gap} 0 {per-gap+edge} {vdd}
+                      {per+half} {vdd} {per+half+edge} 0 {2*per-gap} 0 {2*per-gap+edge} {vdd}
+                      {2*per+half} {vdd} {2*per+half+edge} 0 {3*per-gap} 0 {3*per-gap+edge} {vdd}
+                      {3*per+half} {vdd} {3*per+half+edge} 0)
Vs2e   s2e   0     pwl(0 0 {half+lead} 0 {half+lead+edge} {vdd} {per-gap-lead-edge} {vdd} {per-gap-lead} 0
+                      {per+half+lead} 0 {per+half+lead+edge} {vdd} {2*per-gap-lead-edge} {vdd} {2*per-gap-lead} 0
+                      {2*per+half+lead} 0 {2*per+half+lead+edge} {vdd} {3*per-gap-lead-edge} {vdd} {3*per-gap-lead} 0
+                      {3*per+half+lead} 0 {3*per+half+lead+edge} {vdd})
Vs2eb  s2eb  0     pwl(0 {vdd} {half+lead} {vdd} {half+lead+edge} 0 {per-gap-lead-edge} 0 {per-gap-lead} {vdd}
+                      {per+half+lead} {vdd} {per+half+lead+edge} 0 {2*per-gap-lead-edge} 0 {2*per-gap-lead} {vdd}
+                      {2*per+half+lead} {vdd} {2*per+half+lead+edge} 0 {3*per-gap-lead-edge} 0 {3*per-gap-lead} {vdd}
+                      {3*per+half+lead} {vdd} {3*per+half+lead+edge} 0)
* chopper lines: a to b, b to a, a to b in cycles 1 to 3, break before make.
* Four 1 ns edges one after another, the old set's PMOS line, its NMOS line,
* the new set's PMOS line and its NMOS line, from 0.5 ns after P1E has
* fallen to 0.5 ns before P1 falls.
.param flip={half-gap-lead+0.5n} cedge=1n
.param tflip1={per+flip} tflip2={2*per+flip} tflip3={3*per+flip}
Vsca   sca   0     pwl(0 {vdd} {tflip1+cedge} {vdd} {tflip1+2*cedge} 0 {tflip2+3*cedge} 0 {tflip2+4*cedge} {vdd}
+                      {tflip3+cedge} {vdd} {tflip3+2*cedge} 0)
Vscab  scab  0     pwl(0 0 {tflip1} 0 {tflip1+cedge} {vdd} {tflip2+2*cedge} {vdd} {tflip2+3*cedge} 0
+                      {tflip3} 0 {tflip3+cedge} {vdd})
Vscb   scb   0     pwl(0 0 {tflip1+3*cedge} 0 {tflip1+4*cedge} {vdd} {tflip2+cedge} {vdd} {tflip2+2*cedge} 0
+                      {tflip3+3*cedge} 0 {tflip3+4*cedge} {vdd})
Vscbb  scbb  0     pwl(0 {vdd} {tflip1+2*cedge} {vdd} {tflip1+3*cedge} 0 {tflip2} 0 {tflip2+cedge} {vdd}
+                      {tflip3+2*cedge} {vdd} {tflip3+3*cedge} 0)
Vsrs   srs   0     pwl(0 {vdd} {per-30n} {vdd} {per-30n+edge} 0)
Vsrsb  srsb  0     pwl(0 0 {per-30n} 0 {per-30n+edge} {vdd})

* drivers: 2 kOhm, about what the phase generator's output stages give
R1     s1    tp1   2k
R1b    s1b   tp1b  2k
R1e    s1e   tp1e  2k
R1eb   s1eb  tp1eb 2k
R1d    s1d   tp1d  2k
R1db   s1db  tp1db 2k
R2     s2    tp2   2k
R2b    s2b   tp2b  2k
R2e    s2e   tp2e  2k
R2eb   s2eb  tp2eb 2k
Rca    sca   tca   2k
Rcab   scab  tcab  2k
Rcb    scb   tcb   2k
Rcbb   scbb  tcbb  2k
Rrs    srs   trs   2k
Rrsb   srsb  trsb  2k

XT     vddt 0 tinp tinn tintp tintn tbias tp1 tp1b tp2 tp2b tvcmi tcab tcbb
+                                                               kulon_ota
* the same DC law sets CMP at t = 0; after that the inductor carries only its DC current of a few pA
Ecmt   tcmdc 0     vol='v(xt.vbp)+(v(tintp)+v(tintn))/2-v(tvcmi)'
Lcmt   tcmdc xt.cmp 1e15

XTSC   vddt 0 tvinp tvinn tvbe1 tvbe8 tvbec tvcmi tinp tinn tintp tintn
+      tp1e tp1eb tp2e tp2eb tca tcab tcb tcbb tp1 tp2 tp2 tp1 tp1d tp1db tp2 tp2b tp2 tp2b tp1d tp1db
+      trs trsb vddt vddt vddt vddt vddt 0 0 0                    kulon_sc
XTQ    vddt 0 tintn tintp 0 tq tqb                              kulon_comp

* known answer for the settling measure: 0.1 V into an RC whose residue at
* the nominal end of phase 2 is 100 ppm
.param tauk={(half-gap-lead-edge/2)/ln(1e4)}
Vk     ks    0     pwl(0 0 {3*per+half} 0 {3*per+half+edge} 0.1)
Rk     ks    kv    10k
Ck     kv    0     {tauk/10k}

* wire estimates between the blocks and on the phase lines
Ctsp   tinp  0     4f
Ctsn   tinn  0     4f
Ctip   tintp 0     12f
Ctin   tintn 0     12f
Ctvc   tvcmi 0     15f
Ctp1   tp1   0     5f
Ctp1b  tp1b  0     5f
Ctp2   tp2   0     5f
Ctp2b  tp2b  0     5f
Ctp1e  tp1e  0     10f
Ctp1eb tp1eb 0     10f
Ctp2e  tp2e  0     10f
Ctp2eb tp2eb 0     10f
Ctp1d  tp1d  0     8f
Ctp1db tp1db 0     8f
Ctca   tca   0     8f
Ctcab  tcab  0     12f
Ctcb   tcb   0     8f
Ctcbb  tcbb  0     12f
Ctrs   trs   0     6f
Ctrsb  trsb  0     6f

.nodeset v(xphi1.vcmi)=0.5 v(xphi1.intp)=0.5 v(xphi1.intn)=0.5 v(xphi1.vbp)=0.8 v(xphi1.cmpa)=0.8
.nodeset v(xphi2.vcmi)=0.5 v(xphi2.intp)=0.5 v(xphi2.intn)=0.5 v(xphi2.vbp)=0.8 v(xphi2.cmpa)=0.8
.nodeset v(xrst1.vcmi)=0.5 v(xrst1.intp)=0.5 v(xrst1.intn)=0.5 v(xrst1.vbp)=0.8 v(xrst1.cmpa)=0.8
.nodeset v(xrst2.vcmi)=0.5 v(xrst2.intp)=0.5 v(xrst2.intn)=0.5 v(xrst2.vbp)=0.8 v(xrst2.cmpa)=0.8
.nodeset v(tvcmi)=0.5 v(tintp)=0.5 v(tintn)=0.5 v(xt.vbp)=0.8 v(xt.cmp)=0.8 v(bref)=0.8

.save v(xphi1.inp) v(xphi1.inn) v(xphi1.retp) v(xphi1.retn) v(xphi1.cmpa) v(xphi1.cmpb)
.save v(xphi2.inp) v(xphi2.inn) v(xphi2.retp) v(xphi2.retn) v(xphi2.cmpa) v(xphi2.cmpb)
.save v(xrst1.inp) v(xrst1.inn) v(xrst1.retp) v(xrst1.retn) v(xrst1.cmpa) v(xrst1.cmpb)
.save v(xrst2.inp) v(xrst2.inn) v(xrst2.retp) v(xrst2.retn) v(xrst2.cmpa) v(xrst2.cmpb)
.save v.xphi1.vdp#branch v.xphi1.vdn#branch v.xphi1.vcm#branch
.save v.xphi2.vdp#branch v.xphi2.vdn#branch v.xphi2.vcm#branch
.save v.xrst1.vdp#branch v.xrst1.vdn#branch v.xrst1.vcm#branch
.save v.xrst2.vdp#branch v.xrst2.vdn#branch v.xrst2.vcm#branch
.save vddt#branch v(tvcmi) v(tintp) v(tintn) v(kv)

.control
* ------------------------------------------------------------------
* Phase 2 settling, VCMI and supply current
* ------------------------------------------------------------------
let per = 3.90625u
let half = per/2
let gap = 10n
let lead = 5n
let tend = 3*per + 5*half
tran 2n $&tend

* average over cycle 2, CM error at the end of its phase 1
let tcyc = 2*per
let tcyc1 = 3*per
meas tran i_ota_avg avg vddt#branch from=$&tcyc to=$&tcyc1
meas tran vcmi_avg avg v(tvcmi) from=$&tcyc to=$&tcyc1
let outcm = (v(tintp)+v(tintn))/2-v(tvcmi)
let outdm = v(tintp)-v(tintn)
let thold = 3*per + half - gap - lead
let tnom = 4*per - gap - lead
let tlast = tend - 20n
meas tran cm_hold find outcm at=$&thold
meas tran dm_hold find outdm at=$&thold
meas tran dm_nom find outdm at=$&tnom
meas tran dm_last find outdm at=$&tlast

* residue at the nominal end of phase 2 against the settled output, per
* million of the step that phase 2 makes. With reltol = 1e-4 the output
* wanders by about 1.5 uV after settling, so the floor is near 10 ppm.
let i_ota_ua = -i_ota_avg*1e6
let vcmi_v = vcmi_avg
let cm_err_mv = cm_hold*1e3
let step_mv = (dm_last-dm_hold)*1e3
let settle_ppm = 1e6*abs(dm_nom-dm_last)/abs(dm_last-dm_hold)
print i_ota_ua vcmi_v cm_err_mv step_mv

* the same measure on the RC must read 100 ppm, or settle_ppm is withheld
meas tran k_hold find v(kv) at=$&thold
meas tran k_nom find v(kv) at=$&tnom
meas tran k_last find v(kv) at=$&tlast
let settle_check_ppm = 1e6*abs(k_nom-k_last)/abs(k_last-k_hold)
print settle_check_ppm
if abs(settle_check_ppm/100-1) lt 0.05
  print settle_ppm
else
  echo settling measure misses its known answer: no settle_ppm
end

* ------------------------------------------------------------------
* Loop gains, Middlebrook double injection
* ------------------------------------------------------------------
* differential V, I, then CM V, I
alterparam lbig=1e15
alterparam dmv=0.5
reset
ac dec 20 1 1g
alterparam dmv=0
alterparam dmi=0.5
reset
ac dec 20 1 1g
alterparam dmi=0
alterparam cmv=1
reset
ac dec 20 1 1g
alterparam cmv=0
alterparam cmi=1
reset
ac dec 20 1 1g

* 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
let tv1 = -(ac1.v(xphi1.retp)-ac1.v(xphi1.retn))/(ac1.v(xphi1.inp)-ac1.v(xphi1.inn))
let ir1 = ac2.v.xphi1.vdp#branch-ac2.v.xphi1.vdn#branch
let dm1 = 1/(1/(1+tv1)+1/(1+ir1/(1-ir1)))-1
let tv2 = -(ac1.v(xphi2.retp)-ac1.v(xphi2.retn))/(ac1.v(xphi2.inp)-ac1.v(xphi2.inn))
let ir2 = ac2.v.xphi2.vdp#branch-ac2.v.xphi2.vdn#branch
let dm2 = 1/(1/(1+tv2)+1/(1+ir2/(1-ir2)))-1
let tv3 = -(ac1.v(xrst1.retp)-ac1.v(xrst1.retn))/(ac1.v(xrst1.inp)-ac1.v(xrst1.inn))
let ir3 = ac2.v.xrst1.vdp#branch-ac2.v.xrst1.vdn#branch
let dm3 = 1/(1/(1+tv3)+1/(1+ir3/(1-ir3)))-1
let tv4 = -(ac1.v(xrst2.retp)-ac1.v(xrst2.retn))/(ac1.v(xrst2.inp)-ac1.v(xrst2.inn))
let ir4 = ac2.v.xrst2.vdp#branch-ac2.v.xrst2.vdn#branch
let dm4 = 1/(1/(1+tv4)+1/(1+ir4/(1-ir4)))-1
let cv1 = -ac3.v(xphi1.cmpb)/ac3.v(xphi1.cmpa)
let ci1 = ac4.v.xphi1.vcm#branch
let cm1 = 1/(1/(1+cv1)+1/(1+ci1/(1-ci1)))-1
let cv2 = -ac3.v(xphi2.cmpb)/ac3.v(xphi2.cmpa)
let ci2 = ac4.v.xphi2.vcm#branch
let cm2 = 1/(1/(1+cv2)+1/(1+ci2/(1-ci2)))-1
let cv3 = -ac3.v(xrst1.cmpb)/ac3.v(xrst1.cmpa)
let ci3 = ac4.v.xrst1.vcm#branch
let cm3 = 1/(1/(1+cv3)+1/(1+ci3/(1-ci3)))-1
let cv4 = -ac3.v(xrst2.cmpb)/ac3.v(xrst2.cmpa)
let ci4 = ac4.v.xrst2.vcm#branch
let cm4 = 1/(1/(1+cv4)+1/(1+ci4/(1-ci4)))-1

* gain and phase on the last plot
setplot ac4
let dm1db = db(dm1)
let dm2db = db(dm2)
let dm3db = db(dm3)
let dm4db = db(dm4)
let cm1db = db(cm1)
let cm2db = db(cm2)
let cm3db = db(cm3)
let cm4db = db(cm4)
let dm1ph = 180/pi*ph(dm1)
let dm2ph = 180/pi*ph(dm2)
let dm3ph = 180/pi*ph(dm3)
let dm4ph = 180/pi*ph(dm4)
let cm1ph = 180/pi*ph(cm1)
let cm2ph = 180/pi*ph(cm2)
let cm3ph = 180/pi*ph(cm3)
let cm4ph = 180/pi*ph(cm4)

* crossings above 1 kHz: the sense capacitors of either loop leak at DC, so
* the gains fall again below about 100 Hz. The ends are forced above and below
* 0 dB so that every measure finds a crossing; one at an end means no gain.
let hz = real(frequency)
let window = 100*(hz lt 1e3)-200*(hz gt 9e8)
let dm1g = dm1db*(hz ge 1e3)+window
let dm2g = dm2db*(hz ge 1e3)+window
let dm3g = dm3db*(hz ge 1e3)+window
let dm4g = dm4db*(hz ge 1e3)+window
let cm1g = cm1db*(hz ge 1e3)+window
let cm2g = cm2db*(hz ge 1e3)+window
let cm3g = cm3db*(hz ge 1e3)+window
let cm4g = cm4db*(hz ge 1e3)+window
meas ac dm1fc when dm1g=0 fall=1
meas ac dm2fc when dm2g=0 fall=1
meas ac dm3fc when dm3g=0 fall=1
meas ac dm4fc when dm4g=0 fall=1
meas ac cm1fc when cm1g=0 fall=1
meas ac cm2fc when cm2g=0 fall=1
meas ac cm3fc when cm3g=0 fall=1
meas ac cm4fc when cm4g=0 fall=1
meas ac dm1pc find dm1ph when dm1g=0 fall=1
meas ac dm2pc find dm2ph when dm2g=0 fall=1
meas ac dm3pc find dm3ph when dm3g=0 fall=1
meas ac dm4pc find dm4ph when dm4g=0 fall=1
meas ac cm1pc find cm1ph when cm1g=0 fall=1
meas ac cm2pc find cm2ph when cm2g=0 fall=1
meas ac cm3pc find cm3ph when cm3g=0 fall=1
meas ac cm4pc find cm4ph when cm4g=0 fall=1

* reset loop: beta is 1 at DC, so its low-frequency loop gain is A0
meas ac a0_rst find dm3db at=10

* margin from the principal phase at the crossing: a phase above 0 there means
* the loop is positive or has turned past -180, and the margin comes out
* negative; a loop with no crossing inside the window gets -180
let pm1 = (180+dm1pc-360*(dm1pc gt 0))*(dm1fc gt 1.2e3)*(dm1fc lt 8e8)-180*((dm1fc le 1.2e3)+(dm1fc ge 8e8))
let pm2 = (180+dm2pc-360*(dm2pc gt 0))*(dm2fc gt 1.2e3)*(dm2fc lt 8e8)-180*((dm2fc le 1.2e3)+(dm2fc ge 8e8))
let pm3 = (180+dm3pc-360*(dm3pc gt 0))*(dm3fc gt 1.2e3)*(dm3fc lt 8e8)-180*((dm3fc le 1.2e3)+(dm3fc ge 8e8))
let pm4 = (180+dm4pc-360*(dm4pc gt 0))*(dm4fc gt 1.2e3)*(dm4fc lt 8e8)-180*((dm4fc le 1.2e3)+(dm4fc ge 8e8))
let cpm1 = (180+cm1pc-360*(cm1pc gt 0))*(cm1fc gt 1.2e3)*(cm1fc lt 8e8)-180*((cm1fc le 1.2e3)+(cm1fc ge 8e8))
let cpm2 = (180+cm2pc-360*(cm2pc gt 0))*(cm2fc gt 1.2e3)*(cm2fc lt 8e8)-180*((cm2fc le 1.2e3)+(cm2fc ge 8e8))
let cpm3 = (180+cm3pc-360*(cm3pc gt 0))*(cm3fc gt 1.2e3)*(cm3fc lt 8e8)-180*((cm3fc le 1.2e3)+(cm3fc ge 8e8))
let cpm4 = (180+cm4pc-360*(cm4pc gt 0))*(cm4fc gt 1.2e3)*(cm4fc lt 8e8)-180*((cm4fc le 1.2e3)+(cm4fc ge 8e8))

let pm_phi1 = pm1
let pm_phi2 = pm2
let pm_rst = min(pm3, pm4)
let pm_deg = min(pm_phi1, min(pm_phi2, pm_rst))
let cmfb_pm_deg = min(min(cpm1, cpm2), min(cpm3, cpm4))
let a0_db = a0_rst
let ugf_mhz = dm2fc/1e6

print pm_phi1 pm_phi2 pm_rst pm_deg cmfb_pm_deg a0_db ugf_mhz
.endc

.end
