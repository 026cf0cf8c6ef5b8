# ----------------------------------------------------------------------------
# loop.tcl  Transient conversion of kulon_adc in ngspice
# ----------------------------------------------------------------------------

namespace eval loop {
    variable tclk     3.90625e-6
    # reset cycles a corner needs for the bias, the reference and the CMFB
    # to settle (design note 7.3); a corner not listed takes the longest
    variable resets   {tt 10 ss_cold 20 ff_hot 10}
    # the controller toggles CHOP every 8 cycles (f_S/16)
    variable chop     8
    # the decks' uniform node capacitance (design note 7.2)
    variable cshunt   1e-14
    variable root     [file dirname [file dirname [file normalize [info script]]]]
}

# Reset cycles of a run: option resets, else the corner's.
proc loop::resets_of {options} {
    variable resets
    global env
    if {[dict exists $options resets]} {
        return [dict get $options resets]
    }
    if {[info exists env(SIGNOFF_CORNER)] && [dict exists $resets $env(SIGNOFF_CORNER)]} {
        return [dict get $resets $env(SIGNOFF_CORNER)]
    }
    return [tcl::mathfunc::max {*}[dict values $resets]]
}

# PWL points of CHOP over a run: low in reset, toggled 2 ns after the rise
# of CLK that starts every chop-th counted cycle, as the controller does.
proc loop::chop_pwl {t0 cycles high} {
    variable tclk
    variable chop
    set points [list 0 0]
    set level 0
    for {set k $chop} {$k < $cycles} {incr k $chop} {
        set t [expr {$t0 + $k * $tclk + 2e-9}]
        set next [expr {1 - $level}]
        lappend points [format %.12e $t] [expr {$level ? $high : 0}] \
                       [format %.12e [expr {$t + 5e-9}]] [expr {$next ? $high : 0}]
        set level $next
    }
    return $points
}

# Deck for one conversion. Options: current (A in the shunt), cycles, ta, tb,
# pol, cal, slc, and resets if given. The clock rises at (k + 1/2) T. RST falls 2 ns after the
# clock rises at t0, at the end of the reset cycles, as a controller clocked
# on that edge releases it: a release inside phase 2 would move the DAC and
# bank lines while P2 is high (design review F2). Cycle k of the count
# starts at t0 + k T with phi1 first.
proc loop::deck {name options} {
    variable tclk
    variable root
    global env
    set resets [resets_of $options]
    set t0   [expr {($resets + 0.5) * $tclk}]
    set trst [expr {$t0 + 2e-9}]
    set tend [expr {$t0 + ([dict get $options cycles] + 0.5) * $tclk}]
    set pins ""
    foreach {pin key bit} {CAL cal 0 SLC slc 0 POL pol 0
                           TA0 ta 0 TA1 ta 1 TA2 ta 2 TA3 ta 3 TA4 ta 4
                           TB0 tb 0 TB1 tb 1 TB2 tb 2} {
        set level [expr {([dict get $options $key] >> $bit) & 1 ? "vsrc" : "0"}]
        append pins [format "R%-5s %-5s %-5s 10k\n" $pin $level $pin]
    }
    # a run outside CI may tighten the Newton tolerance (make loop-fine)
    set fine ""
    if {[info exists env(KULON_RELTOL)]} {
        set fine ".option reltol=[kulon::number $env(KULON_RELTOL) KULON_RELTOL]"
    }
    set chop [chop_pwl $t0 [dict get $options cycles] "{vdd}"]
    variable cshunt
    set map [list @CHOP@ $chop @NAME@ $name @HEADER@ $env(SIGNOFF_HEADER) @FINE@ $fine \
                 @CSHUNT@ $cshunt \
                 @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
                 @CURRENT@ [dict get $options current] @TCLK@ $tclk \
                 @TRST@ $trst @TRST2@ [expr {$trst + 5e-9}] \
                 @T0@ $t0 @T1@ [expr {$t0 + [dict get $options cycles] * $tclk}] \
                 @TEND@ $tend @PINS@ $pins]
    return [string map $map {* loop @NAME@: kulon_adc with the bench shunt
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/kulon_adc.spice
* Numerics of the whole loop (design notes 4.1 and 7.2). cshunt puts 10 fF
* from every node to ground, a uniform wire estimate on top of the cells'
* own: it keeps the small logic nodes from being thrown past a rail by one
* Newton step, which the compiled MOS models cannot recover from. trtol 10
* lets the truncation error cut the step before each edge, where trtol 100
* left Newton failure as the only step control. KLU factors the matrix
* several times faster than Sparse at ss_cold. Step at most 20 ns.
.option trtol=10 cshunt=@CSHUNT@ klu
@FINE@
* supply ramp from zero through its source resistance: the operating point
* of the powered, clocked loop does not converge, so the run starts from the
* all-zero state and RST holds the logic until bias and CMFB have settled
Vdd   vsrc  0     PWL(0 0 10u {vdd})
Rdd   vsrc  VDDA  2
* bench shunt: 20 mOhm metal, TC1 = 3500 ppm/C about 27 C
Ibat  0     SHP   @CURRENT@
Rsh   SHP   SHN   20m tc1=3.5e-3
Vcm   SHN   0     {vicm}
* Kelvin traces to the pins
Rinp  SHP   VINP  100
Rinn  SHN   VINN  100
* 256 kHz clock, 5 ns edges, 1 kOhm source
Vclk  sclk  0     PULSE(0 {vdd} {3.5*@TCLK@} 5n 5n {@TCLK@/2-5n} @TCLK@)
Rclk  sclk  CLK   1k
Vrst  srst  0     PWL(0 0 10u {vdd} @TRST@ {vdd} @TRST2@ 0)
Rrst  srst  RST   1k
* chopper state from the controller, every 8 cycles
Vchop schop 0     PWL(@CHOP@)
Rchop schop CHOP  1k
* static pins, high ones on the supply ramp
@PINS@
Xadc  VDDA 0 VINP VINN CLK RST CAL SLC POL CHOP TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 BIT  kulon_adc
Cbit  BIT   0     5f
.save v(BIT) v(xadc.vbe1) v(xadc.vbe8) v(VINP) v(VINN) i(Vdd)
+     v(xadc.xsc.sxp) v(xadc.xsc.sxn) v(xadc.intp) v(xadc.intn) v(xadc.vbec)
.control
tran 10n @TEND@ 0 20n
meas tran iavg avg i(Vdd) from=@T0@ to=@T1@
print iavg > @NAME@.meas
wrdata @NAME@.dat v(BIT) v(xadc.vbe1) v(xadc.vbe8) v(VINP) v(VINN) v(xadc.xsc.sxp)-v(xadc.intn) v(xadc.xsc.sxn)-v(xadc.intp) v(xadc.vbec)
rusage all
.endc
.end
}]
}

# Figures of one finished conversion.
proc loop::figures {dir name options log} {
    variable tclk
    global env
    set resets [resets_of $options]
    set rows [kulon::read_table [file join $dir $name.dat] 16]
    set times [kulon::column $rows 0]
    set cycles [dict get $options cycles]
    set t0 [expr {($resets + 0.5) * $tclk}]
    set decisions {}; set ends {}
    for {set k 0} {$k < $cycles} {incr k} {
        lappend decisions [expr {$t0 + ($k + 0.75) * $tclk}]
        lappend ends      [expr {$t0 + ($k + 0.45) * $tclk}] [expr {$t0 + ($k + 0.95) * $tclk}]
    }
    set bits [kulon::bits [kulon::sample_series $times [kulon::column $rows 1] $decisions] \
                  $env(SIGNOFF_VDD)]
    set vbe1 [kulon::mean [kulon::sample_series $times [kulon::column $rows 3] $ends]]
    set vbe8 [kulon::mean [kulon::sample_series $times [kulon::column $rows 5] $ends]]
    set vbec [kulon::mean [kulon::sample_series $times [kulon::column $rows 15] $ends]]
    set vinp [kulon::mean [kulon::sample_series $times [kulon::column $rows 7] $ends]]
    set vinn [kulon::mean [kulon::sample_series $times [kulon::column $rows 9] $ends]]

    # voltage on each C_I at the end of phi1 of cycle 0 and of cycle N
    set edges [list [expr {$t0 + 0.45 * $tclk}] [expr {$t0 + ($cycles + 0.45) * $tclk}]]
    lassign [kulon::sample_series $times [kulon::column $rows 11] $edges] vcip0 vcip1
    lassign [kulon::sample_series $times [kulon::column $rows 13] $edges] vcin0 vcin1

    set text [kulon::slurp [file join $dir $name.meas] measurement]
    if {![regexp {iavg\s*=\s*(\S+)} $text -> iavg]} { error "$name: no supply current measured" }
    set text [kulon::slurp $log "ngspice log"]
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> cpu]} {
        error "$name: no analysis time in $log"
    }
    return [dict create count [tcl::mathop::+ {*}$bits] cycles $cycles bits $bits \
                vbe1 $vbe1 vbe8 $vbe8 vbec $vbec vs [expr {$vinp - $vinn}] \
                dvci [expr {(($vcip1 - $vcip0) - ($vcin1 - $vcin0)) / 2.0}] \
                ia_ua [expr {-1e6 * [kulon::number $iavg iavg]}] \
                cpu_s [kulon::number $cpu cpu]]
}

# Runs conversions (dict name -> options) side by side in dir.
proc loop::convert {dir cases} {
    set decks [dict create]
    dict for {name options} $cases {
        dict set decks $name [deck $name $options]
    }
    set logs [kulon::ngspice_parallel $dir $decks]
    set runs [dict create]
    dict for {name options} $cases {
        dict set runs $name [figures $dir $name $options [dict get $logs $name]]
    }
    return $runs
}

# Runs conversions (dict name -> code, state and input) at the corner of the
# environment and holds each count to the charge balance of its own run.
# Returns name -> the run's figures with err, fs (full scale) and dvbe added.
proc loop::balance {cases} {
    global env
    set carea [kulon::header_carea $env(SIGNOFF_HEADER)]
    set caps  [kulon::subckt_caps $env(SIGNOFF_NETLIST) kulon_sc $carea]
    set ci [expr {([lindex [dict get $caps xcip] 0] + [lindex [dict get $caps xcin] 0]) / 2.0}]
    # shunt current that drops the input voltage at this temperature
    set shunt [expr {0.020 * (1.0 + 3.5e-3 * ($env(SIGNOFF_TEMP) - 27.0))}]
    set options [dict create]
    dict for {name case} $cases {
        dict set options $name [dict merge $case [dict create \
                                    current [expr {[dict get $case vin] / $shunt}]]]
    }
    set runs [convert $env(SIGNOFF_DIR) $options]

    set result [dict create]
    dict for {name run} $runs {
        set case [dict get $options $name]
        set design [deck_design $caps [kulon::sc_design $caps [dict get $case ta] [dict get $case tb]]]
        set ratio [kulon::sc_ratio $design]
        set dvbe [expr {[dict get $run vbe1] - [dict get $run vbe8]}]
        set vref [kulon::vref $dvbe [dict get $run vbec] [kulon::sc_lambda $design] \
                      [dict get $case pol]]
        # SLC swaps the input; CAL opens the pins and shorts both inputs
        set vs [expr {[dict get $case cal] ? 0.0
                      : ([dict get $case slc] ? -1.0 : 1.0) * [dict get $run vs]}]
        set err [kulon::count_err [dict get $run count] [dict get $run cycles] $vs $ratio 1.0 $vref]
        set balance [kulon::balance [dict get $run cycles] $vs $ratio 1.0 $vref]
        set resid [kulon::residue_counts [dict get $run dvci] [dict get $run count] \
                       [dict get $run cycles] $vs [side_mean $design ca] [side_mean $design cs] \
                       $vref $ci]
        dict set result $name [dict merge $run [dict create err $err resid $resid balance $balance \
                                   fs [expr {$ratio * $vref}] dvbe $dvbe]]
    }
    return $result
}

# A kulon::sc_design as the loop decks simulate it: cshunt loads node M of
# each side, and the internal node of every cap_cmim whose PLUS is on M, so
# C_M grows by cshunt for each (design note 7.5). caps is the netlist's
# dict instance -> {value node_plus node_minus}.
proc loop::deck_design {caps design} {
    variable cshunt
    foreach side {p n} {
        set nodes 1
        dict for {name entry} $caps {
            if {[string index $name 0] eq "x" && [lindex $entry 1] eq "m$side"} { incr nodes }
        }
        dict set design $side cm [expr {[dict get $design $side cm] + $nodes * $cshunt}]
    }
    return $design
}

# Mean over the two sides of one capacitor of a kulon::sc_design.
proc loop::side_mean {design key} {
    return [expr {([dict get $design p $key] + [dict get $design n $key]) / 2.0}]
}

# Loaded against unloaded reference of a run that records VBE1, VBE8 and
# VBEC of the converter and of an unloaded copy of the core (name.ref, as
# the refload bench writes it), at the end of phi1 and of phi2 of the last
# `last` counted cycles, read at the fractions `ends` of the cycle.
# Returns the worst dVBE error and VBEC error (loaded minus unloaded, V,
# with sign) and the means of the unloaded dVBE and VBEC.
proc loop::reference {dir name options last {ends {0.45 0.95}}} {
    variable tclk
    set rows [kulon::read_table [file join $dir $name.ref] 12]
    set times [kulon::column $rows 0]
    set cycles [dict get $options cycles]
    if {$last < 1 || $last > $cycles} { error "$name: $last of $cycles cycles asked for" }
    set t0 [expr {([resets_of $options] + 0.5) * $tclk}]
    set instants {}
    for {set k [expr {$cycles - $last}]} {$k < $cycles} {incr k} {
        foreach fraction $ends {
            if {$fraction <= 0.0 || $fraction >= 1.0} { error "$name: phase end $fraction outside the cycle" }
            lappend instants [expr {$t0 + ($k + $fraction) * $tclk}]
        }
    }
    set series {}
    foreach index {1 3 5 7 9 11} {
        lappend series [kulon::sample_series $times [kulon::column $rows $index] $instants]
    }
    lassign $series vbe1 vbe8 vbec vbe1u vbe8u vbecu
    set dvbe_err {}; set vbec_err {}; set dvbe {}
    foreach a $vbe1 b $vbe8 c $vbec au $vbe1u bu $vbe8u cu $vbecu {
        lappend dvbe_err [expr {($a - $b) - ($au - $bu)}]
        lappend vbec_err [expr {$c - $cu}]
        lappend dvbe [expr {$au - $bu}]
    }
    return [dict create dvbe_err [largest $dvbe_err] vbec_err [largest $vbec_err] \
                dvbe [kulon::mean $dvbe] vbec [kulon::mean $vbecu]]
}

# The value of largest magnitude, with its sign.
proc loop::largest {values} {
    if {[llength $values] == 0} { error "no values to pick the largest of" }
    set pick [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($pick)} { set pick $value }
    }
    return $pick
}

# Node M and the CTAT charge of a refload run, from a record of v(MP),
# v(MN), v(TP), v(TN) over the last `last` counted cycles: the lowest and
# highest M, and the charge through C_br in each phase 2 (the change of
# C_br's voltage from the end of phase 1, when M and the top plate are both
# on VCMI) divided by the charge C_B' V expected from `expected` (C_br C_B
# V_BE / C_M of that side, C). Returns m_min, m_max and the ratio's mean,
# lowest and highest.
proc loop::ctat_charge {dir name options last cbr expected {ends {0.45 0.95}}} {
    variable tclk
    set rows [kulon::read_table [file join $dir $name.m] 8]
    set times [kulon::column $rows 0]
    set cycles [dict get $options cycles]
    if {$last < 1 || $last > $cycles} { error "$name: $last of $cycles cycles asked for" }
    if {$expected == 0.0} { error "$name: no CTAT charge expected" }
    set t0 [expr {([resets_of $options] + 0.5) * $tclk}]
    set first [expr {$t0 + ($cycles - $last) * $tclk}]
    set m_min Inf; set m_max -Inf
    foreach t $times mp [kulon::column $rows 1] mn [kulon::column $rows 3] {
        if {$t < $first} { continue }
        set m_min [expr {min($m_min, $mp, $mn)}]
        set m_max [expr {max($m_max, $mp, $mn)}]
    }
    lassign $ends end1 end2
    set ratios {}
    for {set k [expr {$cycles - $last}]} {$k < $cycles} {incr k} {
        set instants [list [expr {$t0 + ($k + $end1) * $tclk}] [expr {$t0 + ($k + $end2) * $tclk}]]
        foreach {m top} {1 5 3 7} {
            lassign [kulon::sample_series $times [kulon::column $rows $m] $instants] m1 m2
            lassign [kulon::sample_series $times [kulon::column $rows $top] $instants] v1 v2
            lappend ratios [expr {abs($cbr * (($v2 - $m2) - ($v1 - $m1))) / $expected}]
        }
    }
    return [dict create m_min $m_min m_max $m_max ratio_mean [kulon::mean $ratios] \
                ratio_min [tcl::mathfunc::min {*}$ratios] ratio_max [tcl::mathfunc::max {*}$ratios]]
}

