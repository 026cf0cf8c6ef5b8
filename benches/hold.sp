kulon_ota in kulon_sc with kulon_comp: integrator state across phase 1
* ------------------------------------------------------------------
* hold.sp  Integrator state kept across the chopper flip and strobe
* ------------------------------------------------------------------

.param per=3.90625u half={per/2} gap=10n lead=5n edge=2n late=15n
* chopper flip between the fall of P1E and of P1, in kulon_phase's order:
* the old set's PMOS line, then its NMOS line, then the new set's PMOS and
* NMOS lines. The bench edges are slower and wider apart than the cell's
* (design review G3).
.param tflip={half-gap-4n} skew=0.3n

* supply and bias stand-in
* The stand-in is a PTAT current mirrored by PMOS drains, as kulon_bias delivers it.
Vdd    vdda  0     {vdd}
Bptat  bref  0     I=100n*(temper+273.15)/300.15
XMREF  bref  bref  vdda  vdda  sg13_lv_pmos w=2u l=4u
XMI    ibias bref  vdda  vdda  sg13_lv_pmos w=2u l=4u

* reference and input stand-ins, as in the ota bench
Bvbe1  s1    0     V=0.600-1.6m*(temper-27)
Bvbe8  s8    0     V=0.600-1.6m*(temper-27)-55m*(temper+273.15)/300.15
Rvbe1  s1    vbe1  10k
Rvbe8  s8    vbe8  10k
Rvbec  s1    vbec  10k
Vinp   sip   0     {vicm+20m}
Vinn   sin   0     {vicm-20m}
Rinp   sip   vinp  50
Rinn   sin   vinn  50

* ------------------------------------------------------------------
* Bench phases
* ------------------------------------------------------------------
* CLK rises at k per: phase 1 from k per, phase 2 from k per + half, each
* bottom phase ending 10 ns early, the top phases 5 ns inside them, P1D
* 15 ns into phase 1. Cycle 0 resets C_I; cycles 1 and 3 move input and
* reference charge the same way (d = 0). Cycles 2 and 4 flip the chopper
* at the end of phase 1 and keep the top plates off in phase 2, so their
* whole cycle holds the state.
Vs1    g1    0     pulse({vdd} 0 {half-gap} {edge} {edge} {half+gap-edge} {per})
Vs1b   g1b   0     pulse(0 {vdd} {half-gap} {edge} {edge} {half+gap-edge} {per})
Vs2    g2    0     pulse(0 {vdd} {half} {edge} {edge} {half-gap-edge} {per})
Vs2b   g2b   0     pulse({vdd} 0 {half} {edge} {edge} {half-gap-edge} {per})
Vs1e   g1e   0     pulse({vdd} 0 {half-gap-lead-edge} {edge} {edge} {half+gap+2*lead} {per})
Vs1eb  g1eb  0     pulse(0 {vdd} {half-gap-lead-edge} {edge} {edge} {half+gap+2*lead} {per})
Vs2e   g2e   0     pwl(0 0 {half+lead} 0 {half+lead+edge} {vdd} {per-gap-lead-edge} {vdd} {per-gap-lead} 0
+                      {per+half+lead} 0 {per+half+lead+edge} {vdd} {2*per-gap-lead-edge} {vdd} {2*per-gap-lead} 0
+                      {3*per+half+lead} 0 {3*per+half+lead+edge} {vdd} {4*per-gap-lead-edge} {vdd} {4*per-gap-lead} 0)
Vs2eb  g2eb  0     pwl(0 {vdd} {half+lead} {vdd} {half+lead+edge} 0 {per-gap-lead-edge} 0 {per-gap-lead} {vdd}
+                      {per+half+lead} {vdd} {per+half+lead+edge} 0 {2*per-gap-lead-edge} 0 {2*per-gap-lead} {vdd}
+                      {3*per+half+lead} {vdd} {3*per+half+lead+edge} 0 {4*per-gap-lead-edge} 0 {4*per-gap-lead} {vdd})
Vs1d   g1d   0     pulse({vdd} 0 {half-gap} {edge} {edge} {half+gap-edge+late} {per})
Vs1db  g1db  0     pulse(0 {vdd} {half-gap} {edge} {edge} {half+gap-edge+late} {per})
* integrator reset in cycle 0, let go 30 ns before its end
Vsrs   grs   0     pwl(0 {vdd} {per-30n} {vdd} {per-30n+edge} 0)
Vsrsb  grsb  0     pwl(0 0 {per-30n} 0 {per-30n+edge} {vdd})
* comparator strobed in phase 1 from cycle 1 on
Vsstb  gstb  0     pulse(0 {vdd} {per} {edge} {edge} {half-gap-edge} {per})
* chopper flips in cycles 2 (a to b) and 4 (b to a)
.param fa={2*per+tflip} fb={4*per+tflip}
Vsca   gca   0     pwl(0 {vdd} {fa+skew} {vdd} {fa+skew+edge} 0 {fb+3*skew} 0 {fb+3*skew+edge} {vdd})
Vscab  gcab  0     pwl(0 0 {fa} 0 {fa+edge} {vdd} {fb+2*skew} {vdd} {fb+2*skew+edge} 0)
Vscb   gcb   0     pwl(0 0 {fa+3*skew} 0 {fa+3*skew+edge} {vdd} {fb+skew} {vdd} {fb+skew+edge} 0)
Vscbb  gcbb  0     pwl(0 {vdd} {fa+2*skew} {vdd} {fa+2*skew+edge} 0 {fb} 0 {fb+edge} {vdd})

* drivers: 2 kOhm, about what the phase generator's output stages give
R1     g1    p1    2k
R1b    g1b   p1b   2k
R2     g2    p2    2k
R2b    g2b   p2b   2k
R1e    g1e   p1e   2k
R1eb   g1eb  p1eb  2k
R2e    g2e   p2e   2k
R2eb   g2eb  p2eb  2k
R1d    g1d   p1d   2k
R1db   g1db  p1db  2k
Rrs    grs   rsti  2k
Rrsb   grsb  rstib 2k
Rstb   gstb  stb   2k
Rca    gca   ca    2k
Rcab   gcab  cab   2k
Rcb    gcb   cb    2k
Rcbb   gcbb  cbb   2k

* ------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------
* TA = 16, TB = 0 (the main code); d = 0: R1 = P1D, R2 = P2, B1 = P2, B0 = P1D
Xota   vdda 0 sp sn intp intn ibias p1 p1b p2 p2b vcmi cab cbb      kulon_ota
Xsc    vdda 0 vinp vinn vbe1 vbe8 vbec vcmi sp sn intp intn
+      p1e p1eb p2e p2eb ca cab cb cbb p1 p2 p2 p1 p1d p1db p2 p2b p2 p2b p1d p1db
+      rsti rstib 0 0 0 0 vdda 0 0 0                                 kulon_sc
Xcomp  vdda 0 intn intp stb q qb                                    kulon_comp
* the DC law of the settled SC-CMFB sets CMP at t = 0, as in the ota bench;
* after that the inductor carries only its DC current of a few pA
Ecm    cmdc  0     vol='v(xota.vbp)+(v(intp)+v(intn))/2-v(vcmi)'
Lcm    cmdc  xota.cmp 1e15

* wire estimates between the blocks and on the phase lines, as in kulon_adc
Cwsp   sp    0     4f
Cwsn   sn    0     4f
Cwip   intp  0     12f
Cwin   intn  0     12f
Cwvc   vcmi  0     15f
Cwq    q     0     3f
Cwp1   p1    0     5f
Cwp1b  p1b   0     5f
Cwp2   p2    0     5f
Cwp2b  p2b   0     5f
Cwp1e  p1e   0     10f
Cwp1eb p1eb  0     10f
Cwp2e  p2e   0     10f
Cwp2eb p2eb  0     10f
Cwp1d  p1d   0     8f
Cwp1db p1db  0     8f
Cwstb  stb   0     4f
Cwca   ca    0     8f
Cwcab  cab   0     12f
Cwcb   cb    0     8f
Cwcbb  cbb   0     12f
Cwrs   rsti  0     6f
Cwrsb  rstib 0     6f

* known answer for the measure: a state of 100 mV that gains 100 ppm in
* each measured cycle
Vk     kv    0     pwl(0 0.1 {2*per} 0.1 {2*per+100n} 0.10001 {4*per} 0.10001 {4*per+100n} 0.1000200001)

.nodeset v(vcmi)=0.5 v(intp)=0.5 v(intn)=0.5 v(xota.vbp)=0.8 v(xota.cmp)=0.8 v(bref)=0.8
.save v(intp) v(intn) v(kv) v(ca) v(cb) v(q)

.control
set num_threads=1

* A change of 5 uV on outputs near 0.55 V is under the default tolerance;
* 1e-6 resolves about 0.6 uV.
option reltol=1e-6

let per = 3.90625u
let half = per/2
let tend = 5*per + 20n
tran 2n $&tend

* state at the end of the transfer and a cycle later, once the phase 2
* edges have passed and before the next phase 1 begins
let state = v(intn) - v(intp)
let ta1 = 2*per - 1n
let tb1 = 3*per - 1n
let ta2 = 4*per - 1n
let tb2 = 5*per - 1n
meas tran sa1 find state at=$&ta1
meas tran sb1 find state at=$&tb1
meas tran sa2 find state at=$&ta2
meas tran sb2 find state at=$&tb2
meas tran ka1 find v(kv) at=$&ta1
meas tran kb1 find v(kv) at=$&tb1
meas tran ka2 find v(kv) at=$&ta2
meas tran kb2 find v(kv) at=$&tb2

* the worst of the two flips, per million of the state
let hold1 = 1e6*abs(sb1-sa1)/abs(sa1)
let hold2 = 1e6*abs(sb2-sa2)/abs(sa2)
let hold_ppm = max(hold1, hold2)
let state_mv = 1e3*min(abs(sa1), abs(sa2))
let shift1_uv = 1e6*(sb1-sa1)
let shift2_uv = 1e6*(sb2-sa2)
print shift1_uv shift2_uv

* the same measure on the known answer must read 100 ppm, else no figure
let check1 = 1e6*abs(kb1-ka1)/abs(ka1)
let check2 = 1e6*abs(kb2-ka2)/abs(ka2)
let hold_check_ppm = max(check1, check2)
print hold_check_ppm
if abs(hold_check_ppm/100-1) lt 0.02
  print hold_ppm state_mv
else
  echo hold measure misses its known answer: no hold_ppm
end
.endc

.end
