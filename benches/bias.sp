Kulon-gauge bias start-up bench
* ------------------------------------------------------------------
* bias.sp  Start-up of kulon_bias with kulon_ref, ramp and dead state
* ------------------------------------------------------------------
* Copy A sees a 10 us supply ramp from zero. Its source starts at 0 V,
* so the operating point puts every node of copy A at 0 V.
* Copy B starts in the dead state: its supply, PB, PBC and the mirror
* nodes at vdd, the npn nodes at 0 V, so no displacement current helps.
* The run has no uic, because the OSDI MOS models ignore node initial
* conditions under uic; the operating point holds copy B's .ic instead.
* A copy that never starts reports the simulated time as its start time.

* supply, 10 ohm source impedance
VSUPA   SUPA    0        PWL(0 0 10u {vdd})
RSUPA   SUPA    VDDA_A   10
VSUPB   SUPB    0        {vdd}
RSUPB   SUPB    VDDA_B   10

* copy A, supply ramp
VIBA    VDDA_A  VBIAS_A  0
VIRA    VDDA_A  VREF_A   0
XBIASA  VBIAS_A 0  PB_A PBC_A IOTA_A         kulon_bias
XREFA   VREF_A  0  PB_A PBC_A VBE1_A VBE8_A VBEC_A  kulon_ref
VIOA    IOTA_A  IBIAS_A  0
* OTA bias input stand-in: diode-connected NMOS, 0.3 to 0.6 V
XMOA    IBIAS_A IBIAS_A 0 0  sg13_lv_nmos  w=0.3u  l=20u  ng=1  as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
* switched capacitors of the SC network, held on the reference nodes
XCAA    VBE1_A  0  cap_cmim  w=14u   l=14u
XCBA    VBEC_A  0  cap_cmim  w=6.4u  l=6.4u
XC8A    VBE8_A  0  cap_cmim  w=14u   l=14u

* copy B, dead state
VIBB    VDDA_B  VBIAS_B  0
VIRB    VDDA_B  VREF_B   0
XBIASB  VBIAS_B 0  PB_B PBC_B IOTA_B         kulon_bias
XREFB   VREF_B  0  PB_B PBC_B VBE1_B VBE8_B VBEC_B  kulon_ref
VIOB    IOTA_B  IBIAS_B  0
* OTA bias input stand-in: diode-connected NMOS, 0.3 to 0.6 V
XMOB    IBIAS_B IBIAS_B 0 0  sg13_lv_nmos  w=0.3u  l=20u  ng=1  as=0.09p  ad=0.09p  ps=1.2u  pd=1.2u
XCAB    VBE1_B  0  cap_cmim  w=14u   l=14u
XCBB    VBEC_B  0  cap_cmim  w=6.4u  l=6.4u
XC8B    VBE8_B  0  cap_cmim  w=14u   l=14u

* dead state of copy B
.ic v(SUPB)={vdd} v(VDDA_B)={vdd} v(VBIAS_B)={vdd} v(VREF_B)={vdd}
+   v(PB_B)={vdd} v(PBC_B)={vdd}
+   v(xbiasb.x1)={vdd} v(xbiasb.x2)={vdd} v(xbiasb.x3)={vdd}
+   v(xrefb.xa)={vdd} v(xrefb.xb)={vdd} v(xrefb.xc)={vdd}
+   v(xbiasb.vb)=0 v(xbiasb.e2)=0 v(VBE1_B)=0 v(VBE8_B)=0 v(VBEC_B)=0

.save i(VIBA) i(VIRA) i(VIOA) i(VIBB) i(VIRB) i(VIOB)

.control
let tstop = 1m
tran 0.2u 1m

* final values, mean of the last 50 us
meas tran ioa_end avg i(VIOA) from=0.95m to=1m
meas tran ira_end avg i(VIRA) from=0.95m to=1m
meas tran iba_end avg i(VIBA) from=0.95m to=1m
meas tran iob_end avg i(VIOB) from=0.95m to=1m
meas tran irb_end avg i(VIRB) from=0.95m to=1m

* last time outside 1% of the final IOTA or reference current
let outa = (abs(i(VIOA) - ioa_end) gt 0.01*abs(ioa_end)) or (abs(i(VIRA) - ira_end) gt 0.01*abs(ira_end))
let outb = (abs(i(VIOB) - iob_end) gt 0.01*abs(iob_end)) or (abs(i(VIRB) - irb_end) gt 0.01*abs(irb_end))
let lasta = vecmax(outa * time)
let lastb = vecmax(outb * time)

* start times, copy A from the end of its ramp, copy B from 0
let start_fast_us = (lasta - 10u) * 1e6
if lasta lt 10u
  let start_fast_us = 0
end
let start_slow_us = lastb * 1e6
if (ioa_end lt 10n) or (ira_end lt 20n)
  let start_fast_us = tstop * 1e6
end
if (iob_end lt 10n) or (irb_end lt 20n)
  let start_slow_us = tstop * 1e6
end
let start_us = start_fast_us
if start_slow_us gt start_us
  let start_us = start_slow_us
end

* currents of copy A at the end, iref_na per reference leg
let iota_na = ioa_end * 1e9
let iref_na = ira_end * 1e9 / 3
let i_core_ua = (iba_end - ioa_end) * 1e6

print start_us start_fast_us start_slow_us iota_na iref_na i_core_ua
.endc

.end
