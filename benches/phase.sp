kulon_phase driven at 256 kHz: timing, decode check, chopper lines and supply current
* ------------------------------------------------------------------
* phase.sp  Phase generator timing, decode check, chopper lines and supply current
* ------------------------------------------------------------------

.param cal     = 0
.param slc     = 0
.param pol     = 0
.param period  = 3.90625u

* supplies
Vdda   vdda   0  {vdd}
Vcomp  vcomp  0  {vdd}
Vcm    cm     0  0.45
* 1 mV apart: a comparator strobed with equal inputs stays metastable
* and stopped the transient with a too small time step
Vcmn   cmn    0  0.449
* channel level of the OTA's fold switches, about 0.14 V under VDDA
Vfold  fold   0  {vdd-0.14}

* clock: 3 ns edges through 2 kOhm, rising at 1 us + k*period
Vclk   clksrc 0  pulse(0 {vdd} 1u 3n 3n {period/2-3n} {period})
Rclk   clksrc clk  2k
Cwclk  clk    0    5f
* Without the wire estimate on CLK one run stopped at a clock edge with a too small time step.

* reset released 2 ns after the rise of CLK that starts cycle 1, as
* kulon_ctrl releases it; static controls
Vrst   rstsrc 0  pwl(0 {vdd} {1u+period+2n} {vdd} {1u+period+5n} 0)
Rrst   rstsrc rst  2k
Vcal   calsrc 0  {cal*vdd}
Rcal   calsrc cal  10k
Vslc   slcsrc 0  {slc*vdd}
Rslc   slcsrc slc  10k
Vpol   polsrc 0  {pol*vdd}
Rpol   polsrc pol  10k

* comparator decisions 0 1 0 0 1 1 0 1 0, 8 ns after each CLK rising edge,
* as kulon_comp decides at ss_cold and before P1D rises
Vq     qsrc   0  pwl(0 0 4.91425u 0 4.91625u {vdd} 8.8205u {vdd} 8.8225u 0 16.633u 0 16.635u {vdd}
+                    24.4455u {vdd} 24.4475u 0 28.35175u 0 28.35375u {vdd} 32.258u {vdd} 32.26u 0)
Rq     qsrc   q  2k
Cwq    q      0  3f

* CHOP from the controller, 5 ns after CLK rises: 1 through the reset, which
* must hold set a against it, then 1 1 0 1 0 0 1 0 in cycles 1 to 8, so that
* the chopper flips three times each way and holds twice
.param tchop = 5n
Vchop  chopsrc 0  pwl(0 {vdd} {1u+3*period+tchop} {vdd} {1u+3*period+tchop+3n} 0
+                     {1u+4*period+tchop} 0 {1u+4*period+tchop+3n} {vdd}
+                     {1u+5*period+tchop} {vdd} {1u+5*period+tchop+3n} 0
+                     {1u+7*period+tchop} 0 {1u+7*period+tchop+3n} {vdd}
+                     {1u+8*period+tchop} {vdd} {1u+8*period+tchop+3n} 0)
Rchop  chopsrc chop  2k
Cwchop chop   0    15f

* CLK starts low, so phase 2 is on: without this hint the operating point
* at ss_cold failed inside the non-overlap latch
.nodeset v(p1)=0 v(p2)={vdd}

Xdut   vdda 0 clk q rst cal slc pol chop p1 p1b p2 p2b p1e p1eb p2e p2eb
+      stb ca cab cb cbb epp epn enp enn r1 r1b r2 r2b b1 b1b b0 b0b rsti rstib bit  kulon_phase

* strobe load: the comparator itself
Xcomp  vcomp 0 cm cmn stb cq cqb  kulon_comp

* gates of one chopper set: four 2 um transmission gates of the input
* chopper with their channels at 0.45 V, near VCMI, and two 1 um fold
* switches of the OTA with their channels on the fold nodes
.subckt chopper_gates on onb sum fold vdda
XMN1   sum  on   sum  0     sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2   sum  on   sum  0     sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN3   sum  on   sum  0     sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4   sum  on   sum  0     sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1   sum  onb  sum  vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2   sum  onb  sum  vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP3   sum  onb  sum  vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4   sum  onb  sum  vdda  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF1   fold onb  fold vdda  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMF2   fold onb  fold vdda  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends chopper_gates

* switch gates and wire
Cp1    p1     0  10f
Cp1b   p1b    0  10f
Cp2    p2     0  10f
Cp2b   p2b    0  10f
Cp1e   p1e    0  20f
Cp1eb  p1eb   0  20f
Cp2e   p2e    0  20f
Cp2eb  p2eb   0  20f
* chopper lines: the gates of one set, 8 fF of wire on each NMOS line and
* 12 fF on each PMOS line
Xgta   ca cab cm fold vdda  chopper_gates
Xgtb   cb cbb cm fold vdda  chopper_gates
Cca    ca     0  8f
Ccab   cab    0  12f
Ccb    cb     0  8f
Ccbb   cbb    0  12f
Cepp   epp    0  10f
Cepn   epn    0  10f
Cenp   enp    0  10f
Cenn   enn    0  10f
Cr1    r1     0  20f
Cr1b   r1b    0  20f
Cr2    r2     0  20f
Cr2b   r2b    0  20f
Cb1    b1     0  20f
Cb1b   b1b    0  20f
Cb0    b0     0  20f
Cb0b   b0b    0  20f
Crsti  rsti   0  20f
Crstib rstib  0  20f
Cbit   bit    0  5f

.save v(vdda) v(clk) v(q) v(cal) v(slc) v(pol) v(xdut.p1d) i(vdda) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb)
+     v(p2e) v(p2eb) v(stb) v(chop) v(xdut.cen) v(ca) v(cab) v(cb) v(cbb) v(epp) v(epn) v(enp) v(enn)
+     v(r1) v(r1b) v(r2) v(r2b) v(b1) v(b1b) v(b0) v(b0b) v(rsti) v(rstib) v(bit)

.control
set num_threads=1
tran 5n 36u

let vdd   = v(vdda)[0]
let h     = vdd/2
let lo    = 0.1*vdd
let hi    = 0.9*vdd
let lcal  = v(cal)[0] gt h
let lslc  = v(slc)[0] gt h
let lpol  = v(pol)[0] gt h
let period = 3.90625u
let bothp = (v(epp) gt h) * (v(epn) gt h)
let bothn = (v(enp) gt h) * (v(enn) gt h)
let errors = 0

* measurements go to /dev/null so that only the figures are printed
* A level that a measure leaves at -1 was not found. Low lines read some 10 nV
* under ground at ss_cold, so the test is against -VDD/2, not 0.

* break before make of the input switches
let errors = errors + vecmax(bothp) + vecmax(bothn)

* reset holds the latches cleared and the chopper in set a, before and
* after the window of cycle 0, with CHOP at 1
let value = -1
meas tran value find v(bit) at=2.5u > /dev/null
let fail = (value lt -h) + (value gt h)
let value = -1
meas tran value find v(rsti) at=2.5u > /dev/null
let fail = fail + (value lt h)
foreach ts 2.5u 3.5u
  foreach name ca cbb
    let value = -1
    meas tran value find v($name) at=$ts > /dev/null
    let fail = fail + (value lt h)
  end
  foreach name cab cb
    let value = -1
    meas tran value find v($name) at=$ts > /dev/null
    let fail = fail + (value lt -h) + (value gt h)
  end
end
if fail gt 0
  let errors = errors + 1
  echo reset does not clear the latches or hold chopper set a
end

* eight cycles after reset, edges taken at VDD/2
let gapmin = 1
let earlymin = 1
let tdlatch = 0
let tp1d = 0
let tdac = 0
let dprev = 0
let setprev = 0
let overlap = -1
let window = 1
let closing = 1
let flipsab = 0
let flipsba = 0
let missing = 0
let k = 1
while k le 8
  let tk = 1u + k*period
  let tf = tk + period/2
  let t1 = tk + 1.5u
  let t2 = tf + 1.5u

  * edge times: CLK rising
  let tclk = -1
  let tp2ef = -1
  let tp2f = -1
  let tp1r = -1
  let tp1er = -1
  let tstbr = -1
  let tp1dr = -1
  meas tran tclk  when v(clk)=$&h rise=1 td=$&tk > /dev/null
  meas tran tp2ef when v(p2e)=$&h fall=1 td=$&tk > /dev/null
  meas tran tp2f  when v(p2)=$&h  fall=1 td=$&tk > /dev/null
  meas tran tp1r  when v(p1)=$&h  rise=1 td=$&tk > /dev/null
  meas tran tp1er when v(p1e)=$&h rise=1 td=$&tk > /dev/null
  meas tran tstbr when v(stb)=$&h rise=1 td=$&tk > /dev/null
  meas tran tp1dr when v(xdut.p1d)=$&h rise=1 td=$&tk > /dev/null

  * edge times: CLK falling
  let tp1ef = -1
  let tp1f = -1
  let tp2r = -1
  let tp2er = -1
  let tstbf = -1
  meas tran tp1ef when v(p1e)=$&h fall=1 td=$&tf > /dev/null
  meas tran tp1f  when v(p1)=$&h  fall=1 td=$&tf > /dev/null
  meas tran tp2r  when v(p2)=$&h  rise=1 td=$&tf > /dev/null
  meas tran tp2er when v(p2e)=$&h rise=1 td=$&tf > /dev/null
  meas tran tstbf when v(stb)=$&h fall=1 td=$&tf > /dev/null
  let first = min(min(min(tclk, tp2ef), min(tp2f, tp1r)), min(min(tp1er, tstbr), tp1dr))
  let first = min(first, min(min(tp1ef, tp1f), min(min(tp2r, tp2er), tstbf)))
  if first lt 0
    let errors = errors + 1
    echo missing edge in cycle $&k
  end

  let gapmin = min(gapmin, min(tp1r - tp2f, tp2r - tp1f))
  let earlymin = min(earlymin, min(tp2f - tp2ef, tp1f - tp1ef))
  let tp1d = max(tp1d, tp1dr - tclk)
  if (tp1er lt tp1r) or (tp2er lt tp2r)
    let errors = errors + 1
    echo early phase rises before its phase in cycle $&k
  end
  if (tstbr lt tp2ef) or (tstbf gt tp2r)
    let errors = errors + 1
    echo strobe outside its window in cycle $&k
  end

  * No DAC or bank line may move while P2 is high, in the cycle that RST
  * releases too: they follow P2 at its edges only.
  let tquiet = tp2r + 20n
  let tnext = tk + period
  foreach name r1 r1b r2 r2b b1 b1b b0 b0b
    let lmax = -1
    let lmin = -1
    meas tran lmax max v($name) from=$&tquiet to=$&tnext > /dev/null
    meas tran lmin min v($name) from=$&tquiet to=$&tnext > /dev/null
    if (lmax gt h) and (lmin lt h)
      let errors = errors + 1
      echo $name moves while P2 is high in cycle $&k
    end
  end

  * decision: latched from Q, held through phase 2
  let vq = -1
  let vd1 = -1
  let vd2 = -1
  meas tran vq find v(q) at=$&t1 > /dev/null
  meas tran vd1 find v(bit) at=$&t1 > /dev/null
  meas tran vd2 find v(bit) at=$&t2 > /dev/null
  let qk = vq gt h
  let d1 = vd1 gt h
  if (d1 ne qk) or ((vd2 gt h) ne d1) or (min(vq, min(vd1, vd2)) lt -h)
    let errors = errors + 1
    echo decision not latched in cycle $&k
  end
  if d1 ne dprev
    let tdlr = 1
    meas tran tdlr when v(bit)=$&h cross=1 td=$&tk > /dev/null
    let tdlatch = max(tdlatch, tdlr - tclk)
  end
  let dprev = d1

  * chopper flip in the window after the fall of CLK
  * Edges at 10 % of VDD from the rails. The flip runs from the first line of
  * the old set leaving its on rail to the last line of the new set reaching
  * its on rail. The sets overlap from the first line of the new set leaving
  * its off rail to the last line of the old set reaching its off rail.
  let vchop = -1
  meas tran vchop find v(chop) at=$&t1 > /dev/null
  if vchop lt -h
    let errors = errors + 1
    echo CHOP not found in cycle $&k
  end
  let chopk = vchop gt h
  if chopk ne setprev
    if chopk eq 1
      set oldn = ca
      set oldp = cab
      set newn = cb
      set newp = cbb
      let flipsab = flipsab + 1
    else
      set oldn = cb
      set oldp = cbb
      set newn = ca
      set newp = cab
      let flipsba = flipsba + 1
    end
    * times from P1E below 10 % of VDD: meas rounds an absolute time to
    * 10 ps this late in the run, a difference it keeps to full precision
    let dclose = 1
    let dleaven = 1
    let dleavep = 1
    let doffn = 1
    let doffp = 1
    let dmaken = 1
    let dmakep = 1
    let donn = 1
    let donp = 1
    meas tran dclose  trig v(p1e) val=$&lo fall=1 td=$&tf targ v(p2e)    val=$&lo rise=1 td=$&tf > /dev/null
    meas tran dleaven trig v(p1e) val=$&lo fall=1 td=$&tf targ v($oldn) val=$&hi fall=1 td=$&tf > /dev/null
    meas tran dleavep trig v(p1e) val=$&lo fall=1 td=$&tf targ v($oldp) val=$&lo rise=1 td=$&tf > /dev/null
    meas tran doffn   trig v(p1e) val=$&lo fall=1 td=$&tf targ v($oldn) val=$&lo fall=1 td=$&tf > /dev/null
    meas tran doffp   trig v(p1e) val=$&lo fall=1 td=$&tf targ v($oldp) val=$&hi rise=1 td=$&tf > /dev/null
    meas tran dmaken  trig v(p1e) val=$&lo fall=1 td=$&tf targ v($newn) val=$&lo rise=1 td=$&tf > /dev/null
    meas tran dmakep  trig v(p1e) val=$&lo fall=1 td=$&tf targ v($newp) val=$&hi fall=1 td=$&tf > /dev/null
    meas tran donn    trig v(p1e) val=$&lo fall=1 td=$&tf targ v($newn) val=$&hi rise=1 td=$&tf > /dev/null
    meas tran donp    trig v(p1e) val=$&lo fall=1 td=$&tf targ v($newp) val=$&lo fall=1 td=$&tf > /dev/null
    * close of the window: the old set must be off before P1 and the strobe
    * fall and kick the OTA inputs, and the pair must have taken the new
    * state (its NMOS line past mid-rail) before the enable falls
    let dp1 = 1
    let dcen = 1
    let dcommit = 1
    meas tran dp1     trig v(p1e) val=$&lo fall=1 td=$&tf targ v(p1b)   val=$&h rise=1 td=$&tf > /dev/null
    meas tran dcen    trig v(p1e) val=$&lo fall=1 td=$&tf targ v(xdut.cen) val=$&h fall=1 td=$&tf > /dev/null
    meas tran dcommit trig v(p1e) val=$&lo fall=1 td=$&tf targ v($newn) val=$&h rise=1 td=$&tf > /dev/null
    let dstart = min(dleaven, dleavep)
    let doff = max(doffn, doffp)
    let dmake = min(dmaken, dmakep)
    let ddone = max(donn, donp)
    let dlast = max(max(max(dclose, dleaven), max(dleavep, doffn)), max(max(doffp, dmaken), max(dmakep, ddone)))
    let dlast = max(dlast, max(dp1, max(dcen, dcommit)))
    if dlast gt period/2
      let errors = errors + 1
      let missing = missing + 1
      echo chopper edge missing in cycle $&k
    else
      let overlap = max(overlap, doff - dmake)
      let window = min(window, min(dstart, dclose - ddone))
      let closing = min(closing, min(dp1 - doffn, dcen - dcommit))
    end
  end

  * DAC and bank lines valid in phase 1: the line that P1D raises reaches 90 %
  let e = d1 + lpol - 2*d1*lpol
  let vth = 1.8*h
  let tdacr = -1
  let tbankr = -1
  if d1 eq 1
    meas tran tdacr when v(r2)=$&vth rise=1 td=$&tk > /dev/null
  else
    meas tran tdacr when v(r1)=$&vth rise=1 td=$&tk > /dev/null
  end
  if e eq 1
    meas tran tbankr when v(b1)=$&vth rise=1 td=$&tk > /dev/null
  else
    meas tran tbankr when v(b0)=$&vth rise=1 td=$&tk > /dev/null
  end
  if min(tdacr, tbankr) lt 0
    let errors = errors + 1
    echo DAC or bank line missing in cycle $&k
  end
  let tdac = max(tdac, max(tdacr - tclk, tbankr - tclk))

  * expected levels in phase 1 and phase 2
  let ev_p1 = 1
  let ev_p1b = 0
  let ev_p2 = 0
  let ev_p2b = 1
  let ev_p1e = 1
  let ev_p1eb = 0
  let ev_p2e = 0
  let ev_p2eb = 1
  let ev_stb = 1
  let ev_r1 = 1 - d1
  let ev_r2 = d1
  let ev_b1 = e
  let ev_b0 = 1 - e
  let ev_epp = (1 - lcal)*(1 - lslc)
  let ev_epn = 1 - (1 - lcal)*(1 - lslc)
  let ev_enp = (1 - lcal)*lslc
  let ev_enn = 1 - (1 - lcal)*lslc
  let ev_bit = d1
  let ev_rsti = 0
  * chopper: the last window's set through phase 1, CHOP's set after the window
  let ev_ca = 1 - setprev
  let ev_cb = setprev
  let phase = 1
  while phase le 2
    if phase eq 2
      let ev_p1 = 0
      let ev_p1b = 1
      let ev_p2 = 1
      let ev_p2b = 0
      let ev_p1e = 0
      let ev_p1eb = 1
      let ev_p2e = 1
      let ev_p2eb = 0
      let ev_stb = 0
      let ev_r1 = d1
      let ev_r2 = 1 - d1
      let ev_b1 = 1 - e
      let ev_b0 = e
      let ev_epp = (1 - lcal)*lslc
      let ev_epn = 1 - (1 - lcal)*lslc
      let ev_enp = (1 - lcal)*(1 - lslc)
      let ev_enn = 1 - (1 - lcal)*(1 - lslc)
      let ev_ca = 1 - chopk
      let ev_cb = chopk
    end
    let ev_r1b = 1 - ev_r1
    let ev_r2b = 1 - ev_r2
    let ev_b1b = 1 - ev_b1
    let ev_b0b = 1 - ev_b0
    let ev_rstib = 1 - ev_rsti
    let ev_cab = 1 - ev_ca
    let ev_cbb = 1 - ev_cb
    let ts = t1
    if phase eq 2
      let ts = t2
    end
    foreach name p1 p1b p2 p2b p1e p1eb p2e p2eb stb r1 r1b r2 r2b b1 b1b b0 b0b epp epn enp enn bit rsti rstib ca cab cb cbb
      let value = -1
      meas tran value find v($name) at=$&ts > /dev/null
      let ev = ev_$name
      if ((value gt h) ne ev) or (value lt -h)
        let errors = errors + 1
        echo wrong level: $name in phase $&phase of cycle $&k
      end
    end
    let phase = phase + 1
  end
  let setprev = chopk
  let k = k + 1
end

meas tran iavg avg i(vdda) from=8.8125u to=32.25u > /dev/null
let gap_ns = 1e9*gapmin
let early_ns = 1e9*earlymin
let tdlatch_ns = 1e9*tdlatch
let tp1d_ns = 1e9*tp1d
let tdac_ns = 1e9*tdac
let iphase_ua = -1e6*iavg

* chopper figures only from flips in both directions with every edge found
if (missing gt 0) or (flipsab lt 2) or (flipsba lt 2)
  let errors = errors + 1
  echo chopper flips incomplete: no chop_overlap_ns, chop_window_ns or chop_close_ns
else
  let chop_overlap_ns = 1e9*overlap
  let chop_window_ns = 1e9*window
  let chop_close_ns = 1e9*closing
  print chop_overlap_ns chop_window_ns chop_close_ns
end
print gap_ns early_ns tdlatch_ns tp1d_ns tdac_ns iphase_ua errors
.endc
.end
