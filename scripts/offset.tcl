# ----------------------------------------------------------------------------
# offset.tcl  Offset, comparator and dVBE mismatch readouts
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] phases.tcl]

namespace eval offset {
    variable tclk    3.90625e-6
    variable resets  2
    # chopper rate of the bench phases
    variable chop    $::phases::chop
    # drift span: one chopper period from the middle of the first half
    # period, so that it holds one flip each way
    variable first   4
    variable cycles  20
    # drift runs before the bench gives up on the comparator's pattern, at
    # about 70 s each within the bench's 20 minutes
    variable tries   6
}

# ---- headers ---------------------------------------------------------------

# The header without its mismatch: every *_mismatch library section is
# replaced by the plain section of the same corner.
proc offset::nominal_header {text} {
    set result ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^(\s*\.lib\s+\S+\s+)(\S+)_mismatch(\s*)$} $line -> head section tail]} {
            set line "$head$section$tail"
        }
        append result $line \n
    }
    return [string range $result 0 end-1]
}

# ---- dVBE tracking ---------------------------------------------------------

# Row of a DC temperature sweep at t (within 1 mK), from rows {temp ...}.
proc offset::row_at {rows t} {
    foreach row $rows {
        if {abs([lindex $row 0] - $t) < 1e-3} { return $row }
    }
    error "temperature sweep holds no point at $t C"
}

# dVBE error left after a trim at tref: the sample's dVBE(T)/dVBE(tref)
# against the nominal's, in percent, at each of temps. Inputs are dicts
# temperature -> dVBE. Returns a dict temperature -> error.
proc offset::tracking_error {sample nominal temps tref} {
    foreach name {sample nominal} {
        set values [set $name]
        foreach t [concat $tref $temps] {
            if {![dict exists $values $t]} { error "$name dVBE has no value at $t C" }
        }
        if {[dict get $values $tref] <= 0.0} { error "$name dVBE at $tref C is not positive" }
    }
    set errors [dict create]
    foreach t $temps {
        set ratio_sample  [expr {[dict get $sample $t] / [dict get $sample $tref]}]
        set ratio_nominal [expr {[dict get $nominal $t] / [dict get $nominal $tref]}]
        dict set errors $t [expr {100.0 * ($ratio_sample / $ratio_nominal - 1.0)}]
    }
    return $errors
}

# Largest magnitude of a dict name -> value: {name value}, value signed.
proc offset::largest {values} {
    if {[dict size $values] == 0} { error "no values to pick the largest of" }
    set pick ""
    dict for {name value} $values {
        if {$pick eq "" || abs($value) > abs([lindex $pick 1])} { set pick [list $name $value] }
    }
    return $pick
}

# ---- bench phases ----------------------------------------------------------
# Edge times after each CLK edge, in seconds, as kulon_phase makes them at tt
# under its wire loads: the top-plate phase falls first, its bottom phase
# 2.4 ns later, then the other phase and the strobe rise within 0.3 ns of
# each other; the DAC line of phase 1 waits for P1D. A chopper flip follows
# the fall of CLK only: the old set's PMOS and NMOS lines, then the new
# set's, cross mid-rail 0.9, 1.0, 1.3 and 1.4 ns after it.
namespace eval offset {
    variable edge 1e-9
    variable at [dict create top_fall 0.8e-9 bottom_fall 3.2e-9 \
                     input_fall 3.5e-9 dac_fall 3.7e-9 bottom_rise 6.0e-9 \
                     strobe 6.0e-9 top_rise 6.3e-9 input_rise 6.3e-9 \
                     dac_rise 13.5e-9 chop_off_pmos 0.9e-9 chop_off_nmos 1.0e-9 \
                     chop_on_pmos 1.3e-9 chop_on_nmos 1.4e-9]
}

# Level transitions of every phase net: dict net -> {time level ...}, the
# level at t = 0 first. The run opens in phase 1 of the first reset cycle;
# RST falls in the middle of phase 2 of the last one. Counted cycle k starts
# at (resets + k) T with CLK rising. In reset the chopper rests in set a
# (CA and CBB high), the strobe is off and the decision reads 1, as
# kulon_phase holds them. The chopper flips at the end of phase 1 of every
# chop-th counted cycle, so that cycle's phase 2 is the first in the new set.
proc offset::phase_edges {resets cycles pattern} {
    variable tclk
    variable at
    variable chop
    set total [expr {$resets + $cycles + 1}]
    set nets {P1 P1E P2 P2E EPP EPN STB CA CAB CB CBB R1 R2 RSTI}
    set levels [dict create P1 1 P1E 1 P2 0 P2E 0 EPP 1 EPN 0 STB 0 \
                    CA 1 CAB 0 CB 0 CBB 1 R1 0 R2 1 RSTI 1]
    foreach net $nets { dict set edges $net [list 0.0 [dict get $levels $net]] }
    set state a
    for {set k [expr {-$resets}]} {$k < $total - $resets} {incr k} {
        set rise [expr {($k + $resets) * $tclk}]
        set fall [expr {$rise + $tclk / 2.0}]
        set counted [expr {$k >= 0}]
        set d [expr {$counted ? [lindex $pattern [expr {$k % [llength $pattern]}]] : 1}]
        # d = 1: phase 1 drives R2 from P1D and phase 2 drives R1 from P2
        set line1 [expr {$d ? "R2" : "R1"}]
        set line2 [expr {$d ? "R1" : "R2"}]
        set events {}
        if {$k > -$resets} {
            lappend events [list [expr {$rise + [dict get $at top_fall]}]    P2E 0]
            lappend events [list [expr {$rise + [dict get $at bottom_fall]}] P2  0]
            lappend events [list [expr {$rise + [dict get $at bottom_fall]}] R1  0]
            lappend events [list [expr {$rise + [dict get $at bottom_fall]}] R2  0]
            lappend events [list [expr {$rise + [dict get $at input_fall]}]  EPN 0]
            lappend events [list [expr {$rise + [dict get $at bottom_rise]}] P1  1]
            lappend events [list [expr {$rise + [dict get $at input_rise]}]  EPP 1]
            lappend events [list [expr {$rise + [dict get $at top_rise]}]    P1E 1]
            lappend events [list [expr {$rise + [dict get $at dac_rise]}]    $line1 1]
            if {$counted} {
                lappend events [list [expr {$rise + [dict get $at strobe]}] STB 1]
            }
        }
        if {$counted && $k > 0 && $k % $chop == 0} {
            set state [expr {$state eq "a" ? "b" : "a"}]
            foreach {line owner device} {CA a nmos CAB a pmos CB b nmos CBB b pmos} {
                set turn [expr {$owner eq $state ? "on" : "off"}]
                set high [expr {($device eq "nmos") == ($turn eq "on")}]
                lappend events [list [expr {$fall + [dict get $at chop_${turn}_$device]}] $line $high]
            }
        }
        lappend events [list [expr {$fall + [dict get $at top_fall]}]    P1E 0]
        lappend events [list [expr {$fall + [dict get $at bottom_fall]}] P1  0]
        lappend events [list [expr {$fall + [dict get $at bottom_fall]}] STB 0]
        lappend events [list [expr {$fall + [dict get $at input_fall]}]  EPP 0]
        lappend events [list [expr {$fall + [dict get $at dac_fall]}]    $line1 0]
        lappend events [list [expr {$fall + [dict get $at bottom_rise]}] P2  1]
        lappend events [list [expr {$fall + [dict get $at input_rise]}]  EPN 1]
        lappend events [list [expr {$fall + [dict get $at input_rise]}]  $line2 1]
        lappend events [list [expr {$fall + [dict get $at top_rise]}]    P2E 1]
        if {$k == -1} {
            lappend events [list [expr {$rise + 0.75 * $tclk}] RSTI 0]
        }
        foreach event [lsort -real -index 0 $events] {
            lassign $event t net level
            if {$level != [dict get $levels $net]} {
                dict lappend edges $net $t $level
                dict set levels $net $level
            }
        }
    }
    return $edges
}

# PWL points of one net from its transitions: each edge ramps over `edge`
# seconds from its time on; levels are 0 or vdd (or the inverse).
proc offset::pwl {transitions vdd {inverse 0}} {
    variable edge
    set points {}
    set previous ""
    foreach {t level} $transitions {
        set v [format %.12g [expr {($inverse ? !$level : $level) * $vdd}]]
        if {$previous ne ""} {
            if {$t < [lindex $points end-1] + $edge} { error "edges closer than $edge s at $t s" }
            lappend points [format %.12g $t] $previous
        }
        lappend points [format %.12g [expr {$previous eq "" ? $t : $t + $edge}]] $v
        set previous $v
    }
    return $points
}

# ---- integrator drift deck -------------------------------------------------

# Deck of the chopped integrator with its OTA, comparator, reference core and
# bias. Options: current (A in the shunt), ta, tb, resets, cycles, pattern;
# hints is a .nodeset line for the bias. With cmp empty the deck finds the
# operating point alone and writes the CMFB node's voltage; given that
# voltage, it runs the transient from there.
proc offset::drift_deck {name options header netlist vdd hints cmp} {
    variable tclk
    set resets [dict get $options resets]
    set cycles [dict get $options cycles]
    set edges [phase_edges $resets $cycles [dict get $options pattern]]

    # each phase net and its complement from a source of its own
    set sources ""
    foreach {net from inverse load} {
        P1 P1 0 5f      P1B P1 1 5f      P2 P2 0 5f      P2B P2 1 5f
        P1E P1E 0 10f   P1EB P1E 1 10f   P2E P2E 0 10f   P2EB P2E 1 10f
        EPP EPP 0 6f    ENN EPP 0 6f     EPN EPN 0 6f    ENP EPN 0 6f
        CA CA 0 8f      CAB CAB 0 12f    CB CB 0 8f      CBB CBB 0 12f
        STB STB 0 4f
        R1 R1 0 8f      R1B R1 1 8f      R2 R2 0 8f      R2B R2 1 8f
        B1 R2 0 8f      B1B R2 1 8f      B0 R1 0 8f      B0B R1 1 8f
        RSTI RSTI 0 6f  RSTIB RSTI 1 6f
    } {
        set points [pwl [dict get $edges $from] $vdd $inverse]
        append sources [format "V%-6s s%-6s 0  PWL(%s)\n" $net $net $points]
        append sources [format "R%-6s s%-6s %-6s 1k\n" $net $net $net]
        append sources [format "Cw_%-5s %-6s 0  %s\n" [string tolower $net] $net $load]
    }
    set pins ""
    foreach {pin key bit} {TA0 ta 0 TA1 ta 1 TA2 ta 2 TA3 ta 3 TA4 ta 4
                           TB0 tb 0 TB1 tb 1 TB2 tb 2} {
        set level [expr {([dict get $options $key] >> $bit) & 1 ? "vsrc" : "0"}]
        append pins [format "R%-5s %-5s %-5s 10k\n" $pin $level $pin]
    }
    set tend [expr {($resets + $cycles + 0.5) * $tclk}]
    if {$cmp eq ""} {
        # No phase gives the CMFB node a DC path: the operating point takes
        # it from the settled law of the SC-CMFB, as the ota bench does.
        set start [string map [list @NAME@ $name] {Ecm   cmdc  0     vol='v(xota.vbp)+(v(INTP)+v(INTN))/2-v(VCMI)'
Lcm   cmdc  xota.cmp  1e15
.control
op
print v(xota.cmp) > @NAME@.cmp
print v(INTP) v(INTN) > @NAME@.int
rusage all
.endc}]
    } else {
        # the transient starts with the CMFB node as the operating point left
        # it; an inductor to the law source stalled the first time step
        set start [string map [list @NAME@ $name @TEND@ $tend @CMP@ [kulon::number $cmp cmp]] {.ic v(xota.cmp)=@CMP@
.save v(xsc.sxp) v(xsc.sxn) v(INTP) v(INTN) v(SP) v(SN) v(VINP) v(VINN) v(VBE1) v(VBE8) v(Q)
.control
tran 10n @TEND@ 0 40n
wrdata @NAME@.dat v(xsc.sxp)-v(INTN) v(xsc.sxn)-v(INTP) v(SP)-v(SN) v(INTP) v(INTN) v(VINP)-v(VINN) v(VBE1)-v(VBE8) v(Q)
print @n.xcomp.xm1.nsg13_lv_nmos[delvto] > @NAME@.draw
rusage all
.endc}]
    }
    set map [list @NAME@ $name @HEADER@ $header @NETLIST@ $netlist @SOURCES@ $sources \
                 @PINS@ $pins @CURRENT@ [dict get $options current] @START@ $start \
                 @HINTS@ $hints @WIRES@ [phases::wires]]
    return [string map $map {* offset @NAME@: chopped integrator at zero input, bench phases
.include @HEADER@
.include @NETLIST@
* The comparator comes first: ngspice draws mismatch in instance order, so
* the comparator decks, where it also comes first, hold the same devices.
Xcomp VDDA  0     INTN INTP STB Q QB  kulon_comp
Xbias VDDA  0     PB PBC IOTA  kulon_bias
Xref  VDDA  0     PB PBC VBE1 VBE8 VBEC  kulon_ref
Xota  VDDA  0     SP SN INTP INTN IOTA P1 P1B P2 P2B VCMI CAB CBB  kulon_ota
Xsc   VDDA  0     VINP VINN VBE1 VBE8 VBEC VCMI SP SN INTP INTN
+     P1E P1EB P2E P2EB CA CAB CB CBB EPP EPN ENP ENN R1 R1B R2 R2B B1 B1B B0 B0B
+     RSTI RSTIB TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2  kulon_sc

* supply through its source resistance
Vdd   vsrc  0     {vdd}
Rdd   vsrc  VDDA  2

* bench shunt and Kelvin traces
Ibat  0     SHP   @CURRENT@
Rsh   SHP   SHN   20m
Vcm   SHN   0     {vicm}
Rinp  SHP   VINP  100
Rinn  SHN   VINN  100

* phases through 1 kOhm, with the wire estimates of kulon_adc
@SOURCES@
* static pins
@PINS@
* decision load: a gate of kulon_phase
XLp   QL    Q     vsrc  vsrc  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLn   QL    Q     0     0     sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire estimates between blocks
@WIRES@

@HINTS@
@START@
.end
}]
}

# Figures of a drift run from its record (time and value pairs: C_I P, C_I N,
# OTA input, INTP, INTN, pins, dVBE, Q). Counted cycle k starts at
# (resets + k) T.
proc offset::drift_figures {path resets cycles vdd} {
    variable tclk
    set rows [kulon::read_table $path 16]
    set times [kulon::column $rows 0]
    set series [dict create]
    foreach {name index} {cip 1 cin 3 ota 5 vs 11 dvbe 13} {
        dict set series $name [kulon::column $rows $index]
    }

    # OTA offset: its input in unity gain through the reset switches, at the
    # ends of the last phases of reset, in chopper set a where reset holds it
    set held {}
    foreach k {-2 -1} {
        set start [expr {($resets + $k) * $tclk}]
        lappend held [expr {$start + 0.45 * $tclk}]
        if {$k == -2} { lappend held [expr {$start + 0.95 * $tclk}] }
    }
    set ota [kulon::mean [kulon::sample_series $times [dict get $series ota] $held]]

    # integrator state: half the differential voltage across C_I at the end
    # of phase 1 of each counted cycle and of the one after the last
    set span {}
    for {set k 0} {$k <= $cycles} {incr k} {
        lappend span [expr {($resets + $k + 0.45) * $tclk}]
    }
    set states {}
    foreach cip [kulon::sample_series $times [dict get $series cip] $span] \
            cin [kulon::sample_series $times [dict get $series cin] $span] {
        lappend states [expr {($cip - $cin) / 2.0}]
    }

    # pins and dVBE at the ends of both phases; Q once the strobe has decided
    set ends {}
    set reads {}
    for {set k 0} {$k < $cycles} {incr k} {
        set start [expr {($resets + $k) * $tclk}]
        lappend ends [expr {$start + 0.45 * $tclk}] [expr {$start + 0.95 * $tclk}]
        lappend reads [expr {$start + 0.4 * $tclk}]
    }
    set decisions [kulon::bits [kulon::sample_series $times [kulon::column $rows 15] $reads] $vdd]
    return [dict create ota $ota states $states decisions $decisions \
                vs [kulon::mean [kulon::sample_series $times [dict get $series vs] $ends]] \
                dvbe [kulon::mean [kulon::sample_series $times [dict get $series dvbe] $ends]]]
}

# Ones of n decisions of a repeated pattern from counted cycle first on.
proc offset::ones {pattern n {first 0}} {
    if {$n <= 0 || [llength $pattern] == 0} { error "no decisions to count" }
    if {$first < 0} { error "decisions start at cycle 0, not $first" }
    set count 0
    for {set k $first} {$k < $first + $n} {incr k} {
        set d [lindex $pattern [expr {$k % [llength $pattern]}]]
        if {$d ni {0 1}} { error "decision '$d' is neither 0 nor 1" }
        incr count $d
    }
    return $count
}

# Change of the integrator state over n cycles from counted cycle first on,
# from the states at the end of phase 1 of each counted cycle. n must be a
# whole number of chopper periods, so that the span holds as many transfers
# in each chopper set.
proc offset::drift {states first n} {
    variable chop
    if {$n <= 0 || $n % (2 * $chop) != 0} {
        error "a span of $n cycles is not a whole number of $chop + $chop cycle chopper periods"
    }
    if {$first < 0 || $first + $n >= [llength $states]} {
        error "cycles $first to [expr {$first + $n}] lie outside the [llength $states] states"
    }
    return [expr {[lindex $states [expr {$first + $n}]] - [lindex $states $first]}]
}

# Analysis time that ngspice reports at the end of a log.
proc offset::cpu {log} {
    set text [kulon::slurp $log "ngspice log"]
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> cpu]} {
        error "no analysis time in $log"
    }
    return [kulon::number $cpu cpu]
}

# First draw of the comparator, as a deck printed it.
proc offset::draw {path} {
    set text [kulon::slurp $path "mismatch draw"]
    if {![regexp {delvto\]\s*=\s*(\S+)} $text -> value]} { error "no draw in $path" }
    return [kulon::number $value draw]
}

# ---- comparator decks ------------------------------------------------------

# Strobed ramp into the comparator alone: the input difference runs from
# centre - span/2 to centre + span/2 over `steps` strobes and back. Strobe j
# rises at (j + 1/2) T.
proc offset::comp_deck {name header netlist cm centre span steps} {
    variable tclk
    set first [expr {0.5 * $tclk}]
    set top [expr {$first + $steps * $tclk}]
    set last [expr {$first + 2 * $steps * $tclk}]
    set low [expr {($centre - $span / 2.0) / 2.0}]
    set high [expr {($centre + $span / 2.0) / 2.0}]
    set ramp [format "0 %.9g %.9g %.9g %.9g %.9g %.9g %.9g" $low $first $low $top $high $last $low]
    set ramp_n [format "0 %.9g %.9g %.9g %.9g %.9g %.9g %.9g" \
                    [expr {-$low}] $first [expr {-$low}] $top [expr {-$high}] $last [expr {-$low}]]
    set map [list @NAME@ $name @HEADER@ $header @NETLIST@ $netlist @CM@ $cm @TCLK@ $tclk \
                 @FIRST@ $first @RAMP@ $ramp @RAMPN@ $ramp_n \
                 @TEND@ [expr {$last + 0.5 * $tclk}] @HALF@ [expr {$tclk / 2.0 - 1e-9}]]
    return [string map $map {* offset @NAME@: comparator on a strobed ramp
.include @HEADER@
.include @NETLIST@
Xcomp VDDA  0     INP INN STB Q QB  kulon_comp

Vdd   vsrc  0     {vdd}
Rdd   vsrc  VDDA  2

* strobe through 1 kOhm, 1 ns edges
Vstb  sstb  0     PULSE(0 {vdd} @FIRST@ 1n 1n @HALF@ @TCLK@)
Rstb  sstb  STB   1k
Cw_stb STB  0     4f

* integrator outputs in hold: OTA output resistance into C_I
* The 20 kOhm and 8 fF between C_I and the comparator stand where the output
* chopper was. Keep them: with the comparator straight on C_I and 12 fF, the
* fine ramp of tt sample 1 stopped at a strobe with a too small time step.
Vcm   cm    0     @CM@
Vdp   dp    cm    PWL(@RAMP@)
Vdn   dn    cm    PWL(@RAMPN@)
Rop   dp    intp  100k
Ron   dn    intn  100k
Cip   intp  0     0.5p
Cin   intn  0     0.5p
Rchp  intp  INP   20k
Rchn  intn  INN   20k
Cw_inp INP  0     8f
Cw_inn INN  0     8f

* decision load: a gate of kulon_phase
XLp   QL    Q     vsrc  vsrc  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLn   QL    Q     0     0     sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cw_q  Q     0     3f

.ic v(Q)=0 v(QB)={vdd}
.save v(INP) v(INN) v(Q)
.control
tran 10n @TEND@ 0 200n
wrdata @NAME@.dat v(INP)-v(INN) v(Q)
print @n.xcomp.xm1.nsg13_lv_nmos[delvto] > @NAME@.draw
rusage all
.endc
.end
}]
}

# Input and decision at each strobe of a comparator record: {inputs bits}.
proc offset::comp_decisions {path steps vdd} {
    variable tclk
    set rows [kulon::read_table $path 4]
    set times [kulon::column $rows 0]
    set strobes {}
    set reads {}
    for {set j 0} {$j <= 2 * $steps} {incr j} {
        set t [expr {($j + 0.5) * $tclk}]
        lappend strobes $t
        lappend reads [expr {$t + 0.4 * $tclk}]
    }
    set inputs [kulon::sample_series $times [kulon::column $rows 1] $strobes]
    set bits [kulon::bits [kulon::sample_series $times [kulon::column $rows 3] $reads] $vdd]
    return [list $inputs $bits]
}

# Threshold of a ramp up and back down: where the decision first turns to 1
# on the way up and first back to 0 on the way down, each taken halfway
# between the two strobes. Returns {offset hysteresis}.
proc offset::threshold {inputs bits} {
    set n [llength $inputs]
    if {$n < 4 || $n != [llength $bits]} { error "threshold needs a ramp of four or more decisions" }
    set top 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $inputs $i] > [lindex $inputs $top]} { set top $i }
    }
    if {[lindex $bits 0] != 0 || [lindex $bits end] != 0} {
        error "ramp does not start and end below the threshold"
    }
    set up ""; set down ""
    for {set i 1} {$i <= $top && $up eq ""} {incr i} {
        if {[lindex $bits $i] == 1} {
            set up [expr {([lindex $inputs $i] + [lindex $inputs [expr {$i - 1}]]) / 2.0}]
        }
    }
    for {set i [expr {$top + 1}]} {$i < $n && $down eq ""} {incr i} {
        if {[lindex $bits $i] == 0 && [lindex $bits [expr {$i - 1}]] == 1} {
            set down [expr {([lindex $inputs $i] + [lindex $inputs [expr {$i - 1}]]) / 2.0}]
        }
    }
    if {$up eq "" || $down eq ""} { error "ramp does not cross the threshold both ways" }
    return [list [expr {($up + $down) / 2.0}] [expr {$up - $down}]]
}

# ---- operating point -------------------------------------------------------

# Deck of the reference core and its bias alone, whose operating point seeds
# the larger decks: with the switched-capacitor network attached, Newton
# does not find the running state of the bias from scratch.
proc offset::bias_deck {name header netlist} {
    set map [list @NAME@ $name @HEADER@ $header @NETLIST@ $netlist @CORE@ [kulon::core_lines 2]]
    return [string map $map {* offset @NAME@: operating point of the bias and the reference core
.include @HEADER@
.include @NETLIST@
@CORE@
.control
op
print all > @NAME@.op
rusage all
.endc
.end
}]
}

# .nodeset line from an operating-point listing (name = value lines): the
# nodes of the bias and the reference core, internal ones included.
proc offset::nodeset {path} {
    set text [kulon::slurp $path "operating point"]
    set hints {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> node value]} continue
        set node [string tolower $node]
        if {[regexp {^(xbias|xref)\.} $node]
                || $node in {pb pbc iota vbe1 vbe8 vbec}} {
            lappend hints "v($node)=[format %.6g [kulon::number $value $node]]"
        }
    }
    if {[llength $hints] < 6} { error "operating point $path names too few bias nodes" }
    return ".nodeset [join $hints { }]"
}

# Value that ngspice printed as "what = value" into a file.
proc offset::printed {path what} {
    set text [kulon::slurp $path "printed $what"]
    set pattern "(?i)^\\s*[string map {( \\( ) \\) [ \\[ ] \\] . \\.} $what]\\s*=\\s*(\\S+)\\s*$"
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> value]} { return [kulon::number $value $what] }
    }
    error "$path holds no value of $what"
}

# ---- loop pattern ----------------------------------------------------------

# DAC pattern that the loop holds at zero input from the state left by the
# reset: the comparator (offset as its INP - INN, INP on INTN) decides 1 where
# INTN - INTP, twice minus the state, lies above its offset; d then
# alternates.
proc offset::loop_pattern {comp_offset state} {
    return [expr {-2.0 * $state > $comp_offset ? {1 0} : {0 1}}]
}

# Pattern of the next drift run where the comparator left a repeated
# pattern: the pattern up to the first cycle it left, its decision there,
# then alternation to the end of the decisions. Up to that cycle the
# decisions are the loop's own, so each run holds the loop's pattern over
# at least one more cycle than the last.
proc offset::corrected {pattern decisions} {
    set n [llength $decisions]
    if {$n == 0 || [llength $pattern] == 0} { error "no decisions to follow" }
    set next {}
    for {set k 0} {$k < $n} {incr k} {
        set d [lindex $decisions $k]
        if {$d ni {0 1}} { error "decision '$d' is neither 0 nor 1" }
        set forced [lindex $pattern [expr {$k % [llength $pattern]}]]
        if {$d != $forced} {
            for {} {$k < $n} {incr k} {
                lappend next $d
                set d [expr {1 - $d}]
            }
            return $next
        }
        lappend next $forced
    }
    error "the comparator followed the pattern"
}

# Whether the comparator decided as the forced pattern did in every cycle.
proc offset::follows {decisions pattern} {
    set k 0
    foreach bit $decisions {
        if {$bit != [lindex $pattern [expr {$k % [llength $pattern]}]]} { return 0 }
        incr k
    }
    return [expr {$k > 0}]
}

# Mean size of the steps between successive states.
proc offset::step {states} {
    if {[llength $states] < 2} { error "no steps in fewer than two states" }
    set sum 0.0
    foreach previous [lrange $states 0 end-1] next [lrange $states 1 end] {
        set sum [expr {$sum + abs($next - $previous)}]
    }
    return [expr {$sum / ([llength $states] - 1)}]
}
