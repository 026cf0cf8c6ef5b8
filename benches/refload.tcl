# ----------------------------------------------------------------------------
# refload.tcl  Reference nodes under the switched-capacitor load
# ----------------------------------------------------------------------------
# signoff command bench. kulon_ref drives kulon_sc, with kulon_ota and
# kulon_comp as its load, through bench phases at the end code of the C_A
# array with the largest C_B unit in both polarities, and at the main code.
# VBE1, VBE8 and VBEC at the end of each phase are read against an unloaded
# copy of kulon_bias and kulon_ref in the same deck. At the end code the
# bench also prints the range of node M and the CTAT charge through C_br
# in each phase 2 against C_B' VBEC.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]
source [file join $root scripts loop.tcl]
source [file join $root scripts phases.tcl]

kulon::require_env refload {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}

# The loaded core starts about 10 us after the unloaded copy at ss_cold
# (VBE1 settles near 73 us), so 32 reset cycles (125 us) come first. The
# decisions come in runs: a run kicks VBEC in both phases, a change of d
# only in phase 2.
# The run stays in chopper set a: the first flip falls in cycle 8, after
# its end. A flip moves no charge through the arrays in any case, as their
# top plates float between P1E and P2E.
set bits    {1 1 1 1 0 0 0 0}
# reference read 10 ns before the DAC and bank lines open, at the end of
# each phase (P1D falls with P1 at T/2 + 4 ns, P2 at T)
set ends    {0.4975 0.9975}
set common  [dict create resets 32 cycles [llength $bits]]
set cases [dict create \
    end_minus [dict merge $common {ta 31 tb 7 pol 0}] \
    end_plus  [dict merge $common {ta 31 tb 7 pol 1}] \
    main      [dict merge $common {ta 16 tb 0 pol 0}]]

# ---- deck of one case ------------------------------------------------------
proc deck {name case bits} {
    global env
    set vdd $env(SIGNOFF_VDD)
    set tclk $phases::tclk
    set resets [dict get $case resets]
    set t0 [expr {($resets + 0.5) * $tclk}]
    set tend [expr {$t0 + ([llength $bits] + 0.2) * $tclk}]
    set pol [dict get $case pol]

    # phase lines, each from its own 2 kOhm driver
    set drive ""
    foreach {net signal inverted} {
        P1 P1 0  P1B P1 1  P2 P2 0  P2B P2 1  P1E P1E 0  P1EB P1E 1  P2E P2E 0  P2EB P2E 1
        STB STB 0  CA CA 0  CAB CAB 0  CB CB 0  CBB CBB 0  RSTI RSTI 0  RSTIB RSTI 1
        EPP P1 0  ENN P1 0  EPN P2 0  ENP P2 0
        R1 R1 0  R1B R1 1  R2 R2 0  R2B R2 1  B1 B1 0  B1B B1 1  B0 B0 0  B0B B0 1
    } {
        set events [phases::events $signal $t0 $resets $bits $pol]
        set levels [expr {$inverted ? [list $vdd 0] : [list 0 $vdd]}]
        append drive [format "V%-6s s%-6s 0  PWL(%s)\nR%-6s s%-6s %-6s 2k\n" \
                          $net $net [phases::pwl $events {*}$levels] $net $net $net]
    }

    # static trim pins
    set pins ""
    foreach {pin key bit} {TA0 ta 0 TA1 ta 1 TA2 ta 2 TA3 ta 3 TA4 ta 4 TB0 tb 0 TB1 tb 1 TB2 tb 2} {
        set level [expr {([dict get $case $key] >> $bit) & 1 ? "vsrc" : "0"}]
        append pins [format "R%-5s %-5s %-5s 10k\n" $pin $level $pin]
    }

    set map [list @NAME@ $name @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
                 @DRIVE@ $drive @PINS@ $pins @TEND@ $tend @WIRES@ [phases::wires]]
    return [string map $map {* refload @NAME@: kulon_ref loaded by kulon_sc through bench phases
.include @HEADER@
.include @NETLIST@
* supply ramp from zero through its source resistance
Vdd   vsrc  0     PWL(0 0 10u {vdd})
Rdd   vsrc  VDDA  2
* pins at the bench's input common mode, no current in the shunt
Vcm   SHN   0     {vicm}
Rinp  SHN   VINP  100
Rinn  SHN   VINN  100
@PINS@
@DRIVE@
* analog core as in kulon_adc, with its wire estimates
Xbias VDDA  0     PB PBC IOTA  kulon_bias
Xref  VDDA  0     PB PBC VBE1 VBE8 VBEC  kulon_ref
Xota  VDDA  0     SP SN INTP INTN IOTA P1 P1B P2 P2B VCMI CAB CBB  kulon_ota
Xcomp VDDA  0     INTN INTP STB Q QB  kulon_comp
Xsc   VDDA  0     VINP VINN VBE1 VBE8 VBEC VCMI SP SN INTP INTN
+     P1E P1EB P2E P2EB CA CAB CB CBB EPP EPN ENP ENN R1 R1B R2 R2B B1 B1B B0 B0B
+     RSTI RSTIB TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2  kulon_sc
@WIRES@
* chopper line wires to the input chopper and the OTA's fold switches
Cw_ca   CA   0    8f
Cw_cab  CAB  0    12f
Cw_cb   CB   0    8f
Cw_cbb  CBB  0    12f
* unloaded copy of the reference core on a supply of its own
Vddu  vsrcu 0     PWL(0 0 10u {vdd})
Rddu  vsrcu VDDU  2
Xbiasu VDDU 0     PBU PBCU IOTAU  kulon_bias
Xrefu VDDU  0     PBU PBCU VBE1U VBE8U VBECU  kulon_ref
* OTA bias input stand-in: diode-connected NMOS
XMotau IOTAU IOTAU 0 0  sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.save v(VBE1) v(VBE8) v(VBEC) v(VBE1U) v(VBE8U) v(VBECU)
+     v(xsc.mp) v(xsc.mn) v(xsc.tp) v(xsc.tn)
.control
tran 5n @TEND@ 0 20n
wrdata @NAME@.ref v(VBE1) v(VBE8) v(VBEC) v(VBE1U) v(VBE8U) v(VBECU)
wrdata @NAME@.m v(xsc.mp) v(xsc.mn) v(xsc.tp) v(xsc.tn)
rusage all
.endc
.end
}]
}

# ---- runs ------------------------------------------------------------------
if {[catch {
    set carea [kulon::header_carea $env(SIGNOFF_HEADER)]
    set caps  [kulon::subckt_caps $env(SIGNOFF_NETLIST) kulon_sc $carea]
    set decks [dict create]
    set refs  [dict create]
    set banks [dict create]
    dict for {name case} $cases {
        dict set decks $name [deck $name $case $bits]
    }
    set logs [kulon::ngspice_parallel $env(SIGNOFF_DIR) $decks]
    set errors [dict create]
    set cpus [dict create]
    dict for {name case} $cases {
        set ref [loop::reference $env(SIGNOFF_DIR) $name $case [dict get $case cycles] $ends]
        dict set refs $name $ref
        dict set errors $name [expr {abs(100.0 * [dict get $ref dvbe_err] / [dict get $ref dvbe])}]
        set text [kulon::slurp [dict get $logs $name] "ngspice log"]
        if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> cpu]} {
            error "$name: no analysis time in its log"
        }
        dict set cpus $name [kulon::number $cpu cpu]

        # node M and the CTAT charge where the bank is on (design review R2)
        if {[dict get $case tb] > 0} {
            set side [dict get [kulon::sc_design $caps [dict get $case ta] [dict get $case tb]] p]
            set cbr [dict get $side cbr]
            set expected [expr {$cbr * [dict get $side cb] / [dict get $side cm] * [dict get $ref vbec]}]
            dict set banks $name [loop::ctat_charge $env(SIGNOFF_DIR) $name $case \
                                      [dict get $case cycles] $cbr $expected $ends]
        }
    }
} message]} {
    puts stderr "refload: $message"
    exit 1
}

dict for {name ref} $refs {
    puts [format "dvbe_err_uv_%s = %.2f" $name [expr {1e6 * [dict get $ref dvbe_err]}]]
    puts [format "vbec_err_uv_%s = %.2f" $name [expr {1e6 * [dict get $ref vbec_err]}]]
}
dict for {name bank} $banks {
    puts [format "m_min_v_%s = %.4f" $name [dict get $bank m_min]]
    puts [format "m_max_v_%s = %.4f" $name [dict get $bank m_max]]
    puts [format "ctat_charge_%s = %.4f" $name [dict get $bank ratio_mean]]
    puts [format "ctat_charge_min_%s = %.4f" $name [dict get $bank ratio_min]]
    puts [format "ctat_charge_max_%s = %.4f" $name [dict get $bank ratio_max]]
}
puts [format "dvbe_mv = %.4f" [expr {1e3 * [dict get $refs main dvbe]}]]
puts [format "dvbe_err_pct = %.4f" [lindex [kulon::worst $errors] 1]]
puts [format "cpu_s = %.1f" [lindex [kulon::worst $cpus] 1]]
