# ----------------------------------------------------------------------------
# kulon.tcl  Measurement procedures shared by the Kulon-gauge benches
# ----------------------------------------------------------------------------

namespace eval kulon {
    variable tref  27.0
    variable tlow  -40.0
    variable thigh  85.0
}

# ---- benches ---------------------------------------------------------------

# A command bench stops at once when signoff has not set what it needs.
proc kulon::require_env {bench names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} { puts stderr "$bench: $name is not set"; exit 1 }
    }
}

# ---- numbers and tables ----------------------------------------------------

proc kulon::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$what: not a number: '$text'"
    }
    return [expr {double($text)}]
}

# Whole text of a file that must exist; what names it in the error.
proc kulon::slurp {path what} {
    if {![file readable $path]} { error "$what $path is missing" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of whitespace-separated numbers; every row must hold ncol of them.
proc kulon::read_table {path ncol} {
    set text [slurp $path table]
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $ncol} {
            error "$path:$lineno: expected $ncol columns, got '$line'"
        }
        set row {}
        foreach field $line {
            lappend row [number $field "$path:$lineno"]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "table $path holds no rows"
    }
    return $rows
}

proc kulon::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# ---- fitting ---------------------------------------------------------------

# Least-squares line through (x, y): returns {slope intercept}.
proc kulon::line_fit {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "line fit needs two or more points of equal count"
    }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys { set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
    set mx [expr {$sx / $n}]; set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx == 0.0} {
        error "line fit: all x equal"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Linear interpolation of y at x0 inside the span of xs (xs ascending).
proc kulon::interpolate {xs ys x0} {
    set previous_x ""; set previous_y ""
    foreach x $xs y $ys {
        if {$x == $x0} { return $y }
        if {$previous_x ne "" && $previous_x < $x0 && $x0 < $x} {
            return [expr {$previous_y + ($y - $previous_y) * ($x0 - $previous_x) / ($x - $previous_x)}]
        }
        set previous_x $x; set previous_y $y
    }
    error "interpolation: $x0 lies outside the data"
}

# Temperature sweep must reach both ends of the range and ascend.
proc kulon::check_sweep {temps} {
    variable tlow
    variable thigh
    set previous ""
    foreach t $temps {
        if {$previous ne "" && $t <= $previous} {
            error "temperature sweep does not ascend at $t"
        }
        set previous $t
    }
    if {[lindex $temps 0] > $tlow + 0.01 || [lindex $temps end] < $thigh - 0.01} {
        error "temperature sweep [lindex $temps 0]..[lindex $temps end] C does not cover $tlow..$thigh C"
    }
}

# TC in ppm/C: least-squares slope over the range divided by the value at 27 C.
proc kulon::tc_ppm {temps values} {
    variable tref
    check_sweep $temps
    lassign [line_fit $temps $values] slope
    set at_ref [interpolate $temps $values $tref]
    if {$at_ref == 0.0} {
        error "value at $tref C is zero"
    }
    return [expr {1e6 * $slope / $at_ref}]
}

# ---- the reference ---------------------------------------------------------

# V_REF = dVBE - VBE/lambda (POL = 0) or dVBE + VBE/lambda (POL = 1).
proc kulon::vref {dvbe vbe lambda pol} {
    if {$lambda == Inf} { return $dvbe }
    if {$lambda <= 0.0} { error "lambda must be positive, got $lambda" }
    set sign [expr {$pol ? 1.0 : -1.0}]
    return [expr {$dvbe + $sign * $vbe / $lambda}]
}

# lambda = A * C_A / C_B with A = C_M / C_br; C_B = 0 turns the CTAT path off.
proc kulon::lambda {ca cb cm cbr} {
    if {$cb == 0.0} { return Inf }
    return [expr {($cm / $cbr) * $ca / $cb}]
}

# TC of V_REF for one lambda and polarity, from dVBE(T) and VBE(T).
proc kulon::vref_tc {temps dvbes vbes lambda pol} {
    set values {}
    foreach dvbe $dvbes vbe $vbes {
        lappend values [vref $dvbe $vbe $lambda $pol]
    }
    return [tc_ppm $temps $values]
}

# Summary of {tc code lambda} entries: lowest, highest, nearest to target and
# the largest gap between neighbouring TCs inside the band lo..hi.
proc kulon::tc_summary {entries target lo hi} {
    if {[llength $entries] == 0} { error "no TC entries" }
    set sorted [lsort -real -index 0 $entries]
    set nearest [lindex $sorted 0]
    set gap 0.0
    set previous ""
    foreach entry $sorted {
        set tc [lindex $entry 0]
        if {abs($tc - $target) < abs([lindex $nearest 0] - $target)} { set nearest $entry }
        if {$previous ne "" && $tc > $lo && $previous < $hi} {
            set gap [expr {max($gap, $tc - $previous)}]
        }
        set previous $tc
    }
    return [dict create min [lindex $sorted 0] max [lindex $sorted end] \
                nearest $nearest gap $gap]
}

# Largest value of a dict name -> value, with its name: {name value}.
proc kulon::worst {values} {
    if {[dict size $values] == 0} { error "no values to pick the worst of" }
    set pick ""
    dict for {name value} $values {
        if {$pick eq "" || $value > [lindex $pick 1]} { set pick [list $name $value] }
    }
    return $pick
}

# ---- the loop --------------------------------------------------------------

# Modulator full scale: FS_mod = (C_A / C_S) * V_REF, counted once.
proc kulon::fs_mod {ca cs vref} {
    if {$cs <= 0.0 || $vref <= 0.0} { error "full scale needs positive C_S and V_REF" }
    return [expr {$ca / $cs * $vref}]
}

# Ones that the charge balance gives over n cycles: n (1 + x) / 2 with
# x = V_S / FS_mod.
proc kulon::balance {n vs ca cs vref} {
    return [expr {$n * (1.0 + $vs / [fs_mod $ca $cs $vref]) / 2.0}]
}

# Distance of a count of ones over n cycles from the charge balance.
proc kulon::count_err {count n vs ca cs vref} {
    return [expr {abs($count - [balance $n $vs $ca $cs $vref])}]
}

# Values of a waveform at ascending instants, linearly interpolated, one pass.
proc kulon::sample_series {times values instants} {
    set n [llength $times]
    if {$n < 2 || $n != [llength $values]} { error "waveform needs two or more points" }
    set result {}
    set i 0
    foreach t $instants {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            error "instant $t lies outside the waveform"
        }
        while {$i < $n - 2 && [lindex $times [expr {$i + 1}]] < $t} { incr i }
        set t0 [lindex $times $i]; set t1 [lindex $times [expr {$i + 1}]]
        set v0 [lindex $values $i]; set v1 [lindex $values [expr {$i + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Logic levels of samples: above 70 % of vdd is 1, below 30 % is 0, else an error.
proc kulon::bits {samples vdd} {
    set bits {}
    foreach v $samples {
        if {$v > 0.7 * $vdd} {
            lappend bits 1
        } elseif {$v < 0.3 * $vdd} {
            lappend bits 0
        } else {
            error "logic sample [format %.3f $v] V is neither 0 nor 1"
        }
    }
    return $bits
}

proc kulon::mean {values} {
    if {[llength $values] == 0} { error "mean of nothing" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Input voltage that the charge balance and the residue on C_I give after n
# cycles with `ones` reference subtractions. The summing plate of C_I gains
# C (V_phi2 - V_phi1) from each branch per cycle: -C_S V_S from the input and
# +-C_A V_REF from the reference, so C_I dvci = C_A V_REF (2 ones - n) - n C_S V_S,
# where dvci is half the differential change of the voltage across C_I.
proc kulon::residue_input {dvci ones n ca cs vref ci} {
    if {$n <= 0 || $cs <= 0.0} { error "residue needs cycles and a positive C_S" }
    return [expr {($ca * $vref * (2.0 * $ones - $n) - $ci * $dvci) / ($n * $cs)}]
}

# Charge-balance residual of a conversion in counts, with its sign: the count
# corrected by the residue on C_I, ones - C_I dvci / (2 C_A V_REF), less the
# balance n (1 + x) / 2 with x = C_S V_S / (C_A V_REF). Unlike count_err it
# resolves a fraction of a count, so it sees a gain or a leak of the loop.
proc kulon::residue_counts {dvci ones n vs ca cs vref ci} {
    if {$n <= 0 || $ca <= 0.0 || $vref <= 0.0} {
        error "residue needs cycles, a positive C_A and a positive V_REF"
    }
    set reference [expr {2.0 * $ca * $vref}]
    return [expr {$ones - $ci * $dvci / $reference - [balance $n $vs $ca $cs $vref]}]
}

# ---- capacitors of the netlist ---------------------------------------------

# cap_cmim as the kit models it: area term plus 40 aF/um of perimeter.
proc kulon::cmim {w l carea} {
    return [expr {$carea * $w * $l * 1e12 + 40e-18 * 2.0 * ($w + $l) * 1e6}]
}

proc kulon::si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $text -> mantissa unit]} {
        set value [number $mantissa "value '$text'"]
        if {$unit ne ""} { set value [expr {$value * [dict get $scale [string tolower $unit]]}] }
        return $value
    }
    error "value '$text' is not a number with an SI prefix"
}

# Capacitors of one subcircuit in farads: cap_cmim by w and l, plain C as given.
# Returns a dict: instance -> {value node_plus node_minus}.
proc kulon::subckt_caps {netlist cell carea} {
    set text [slurp $netlist netlist]
    regsub -all {\n\+} $text " " text
    set inside 0
    set caps [dict create]
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {[llength $words] == 0 || [string index $words 0] eq "*"} continue
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} { set inside 0; continue }
        if {!$inside} continue
        set name [lindex $words 0]
        if {[string index $name 0] eq "x" && [lindex $words 3] eq "cap_cmim"} {
            set w ""; set l ""
            foreach word [lrange $words 4 end] {
                regexp {^w=(.+)$} $word -> w
                regexp {^l=(.+)$} $word -> l
            }
            if {$w eq "" || $l eq ""} { error "$name: cap_cmim without w and l" }
            dict set caps $name [list [cmim [si $w] [si $l] $carea] [lindex $words 1] [lindex $words 2]]
        } elseif {[string index $name 0] eq "c"} {
            dict set caps $name [list [si [lindex $words 3]] [lindex $words 1] [lindex $words 2]]
        }
    }
    if {[dict size $caps] == 0} { error "no capacitors found in $cell" }
    return $caps
}

# cap_carea of the corner section that the header loads.
proc kulon::header_carea {header} {
    set text [slurp $header header]
    if {![regexp -line {^\.lib\s+(\S+cornerCAP\.lib)\s+(\S+)} $text -> library section]} {
        error "header $header loads no cornerCAP.lib section"
    }
    set text [slurp $library library]
    set pattern "(?is)\\.lib\\s+$section\\s*\\n(.*?)\\.endl"
    if {![regexp $pattern $text -> body]
            || ![regexp -line {cap_carea\s*=\s*'?([^'\s]+)'?} $body -> value]} {
        error "no cap_carea in section $section of $library"
    }
    # corner sections scale the typical value: a product of plain numbers
    set product 1.0
    foreach factor [split $value *] {
        set product [expr {$product * [number $factor cap_carea]}]
    }
    return $product
}

# The design values that the tc and loop benches need, in farads.
proc kulon::sc_design {caps ta tb} {
    set value [dict create]
    dict for {name entry} $caps { dict set value $name [lindex $entry 0] }
    foreach side {p n} {
        set ca [dict get $value xca$side]
        set cs [dict get $value xcs$side]
        for {set bit 0} {$bit < 5} {incr bit} {
            if {($ta >> $bit) & 1} {
                set ca [expr {$ca + [dict get $value xca$side$bit]}]
                set cs [expr {$cs + [dict get $value xcs$side$bit]}]
            }
        }
        set cm [expr {[dict get $value xcbr$side] + [dict get $value xcsh$side]
                      + [dict get $value cw_m$side]}]
        for {set unit 1} {$unit <= 7} {incr unit} {
            set cm [expr {$cm + [dict get $value xcb$side$unit]}]
        }
        set cb [expr {$tb == 0 ? 0.0 : [dict get $value xcb$side$tb]}]
        dict set result $side [dict create ca $ca cs $cs cb $cb cm $cm \
                                    cbr [dict get $value xcbr$side]]
    }
    return $result
}

# Mean of the P and N sides: lambda and C_A / C_S of the differential path.
proc kulon::sc_lambda {design} {
    set sum 0.0
    foreach side {p n} {
        set d [dict get $design $side]
        set l [lambda [dict get $d ca] [dict get $d cb] [dict get $d cm] [dict get $d cbr]]
        if {$l == Inf} { return Inf }
        set sum [expr {$sum + 1.0 / $l}]
    }
    return [expr {2.0 / $sum}]
}

proc kulon::sc_ratio {design} {
    set ca 0.0; set cs 0.0
    foreach side {p n} {
        set ca [expr {$ca + [dict get $design $side ca]}]
        set cs [expr {$cs + [dict get $design $side cs]}]
    }
    return [expr {$ca / $cs}]
}

# ---- ngspice ---------------------------------------------------------------

proc kulon::write_run {dir deck_name deck_text} {
    global env
    file mkdir $dir
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    close $channel
    set channel [open [file join $dir $deck_name] w]
    puts -nonewline $channel $deck_text
    close $channel
}

# A run's log must exist and hold no error line.
proc kulon::check_log {log} {
    set text [slurp $log "ngspice log"]
    foreach pattern {{\merror\M} {simulation interrupted} {timestep too small}} {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]
                && ![regexp -nocase {no error} $line]} {
            error "ngspice: $line (log $log)"
        }
    }
    return $log
}

# One ngspice run in dir; the deck is written there first. Fails on any error.
proc kulon::ngspice {dir deck_name deck_text} {
    write_run $dir $deck_name $deck_text
    set log [file join $dir [file rootname $deck_name].log]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck_name >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice $deck_name failed: $message (log $log)"
    }
    return [check_log $log]
}

# Shell commands (dict name -> command) side by side in dir, each writing
# its output to name.log there. Returns "" when all succeed, else the
# message naming the ones that failed.
proc kulon::parallel {dir commands} {
    set script "cd [list $dir]\nstatus=0\n"
    dict for {name command} $commands {
        append script "$command > $name.log 2>&1 &\npid_$name=\$!\n"
    }
    dict for {name command} $commands {
        append script "wait \$pid_$name || { echo \"$name failed\"; status=1; }\n"
    }
    append script "exit \$status\n"
    if {[catch {exec sh -c $script} message]} {
        return $message
    }
    return ""
}

# Several decks (dict name -> text) at once, one ngspice process and one
# thread each; fails if any of them fails.
proc kulon::ngspice_parallel {dir decks} {
    set commands [dict create]
    dict for {name text} $decks {
        write_run $dir $name.sp $text
        dict set commands $name "ngspice -b $name.sp"
    }
    set failed [parallel $dir $commands]
    if {$failed ne ""} {
        error "ngspice: $failed"
    }
    set logs [dict create]
    dict for {name text} $decks {
        dict set logs $name [check_log [file join $dir $name.log]]
    }
    return $logs
}

# Reference core and bias on the supply through `ohms`, with a
# diode-connected NMOS standing in for the OTA's bias input.
proc kulon::core_lines {ohms} {
    return [format {Vdd   vsrc  0     {vdd}
Rdd   vsrc  VDDA  %s
Xbias VDDA  0     PB PBC IOTA  kulon_bias
Xref  VDDA  0     PB PBC VBE1 VBE8 VBEC  kulon_ref
* OTA bias input stand-in: diode-connected NMOS
XMota IOTA  IOTA  0 0  sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u} $ohms]
}

