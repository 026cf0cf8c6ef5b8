# ----------------------------------------------------------------------------
# flow.tcl  Controller through ORFS, and readers of its reports
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] kulon.tcl]

namespace eval flow {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable design   kulon_ctrl
    variable platform ihp-sg13g2
    variable corners  {slow fast}
    variable threads  2
    # the final report rounds its slack to 10 ps
    variable agree_ns 0.006
}

# ---- running ---------------------------------------------------------------

# Reports folder of a run whose WORK_HOME is work.
proc flow::reports {work} {
    variable design
    variable platform
    return [file join $work reports $platform $design base]
}

proc flow::logs {work} {
    variable design
    variable platform
    return [file join $work logs $platform $design base]
}

# CPU seconds of this process's finished children, from /proc.
proc flow::child_cpu {} {
    set text [kulon::slurp /proc/self/stat "process status"]
    set fields [split [string trim [string range $text [string last ) $text]+2 end]]]
    # cutime and cstime are fields 16 and 17 of stat, in clock ticks
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

# Runs the stock flow to its final report with WORK_HOME at work, from a
# clean folder, and returns {wall_s cpu_s}. sources replaces the RTL.
proc flow::run {work {sources {}}} {
    variable root
    variable threads
    global env

    if {![info exists env(FLOW_HOME)]} { error "FLOW_HOME is not set" }
    if {![file readable [file join $env(FLOW_HOME) Makefile]]} {
        error "no ORFS Makefile in $env(FLOW_HOME)"
    }
    if {[auto_execok make] eq ""} { error "make is not installed" }

    # make keeps stale results after a change of the configuration
    set work [file normalize $work]
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    file mkdir $work

    set command [list make -f [file join $env(FLOW_HOME) Makefile] \
                     DESIGN_CONFIG=[file join $root flow config.mk] \
                     WORK_HOME=$work NUM_CORES=$threads]
    if {[llength $sources]} {
        lappend command VERILOG_FILES=[join [lmap path $sources {file normalize $path}]]
    }
    lappend command finish

    set log [file join $work flow.log]
    set here [pwd]
    set cpu [child_cpu]
    set start [clock milliseconds]
    cd $work
    set failed [catch {exec {*}$command >& $log} message]
    cd $here
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [expr {[child_cpu] - $cpu}]
    if {$failed} {
        error "flow failed: $message (log $log)"
    }
    return [list $wall $cpu]
}

# ---- slack -----------------------------------------------------------------

# {corner {max slack min slack}} from the corner report, lines
# "Corner: NAME" and "worst slack max|min X". Every corner needs both.
proc flow::corner_slacks {text} {
    set slacks [dict create]
    set corner ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^Corner:\s+(\S+)$} $line -> corner]} {
            if {[dict exists $slacks $corner]} { error "corner $corner is reported twice" }
            dict set slacks $corner [dict create]
        } elseif {[regexp {^worst slack (max|min)\s+(\S+)$} $line -> side value]} {
            if {$corner eq ""} { error "slack before any corner: '$line'" }
            if {[dict exists $slacks $corner $side]} { error "corner $corner has two $side slacks" }
            dict set slacks $corner $side [kulon::number $value "$corner $side slack"]
        } else {
            error "unparsed line in the corner report: '$line'"
        }
    }
    if {[dict size $slacks] == 0} { error "no corner in the corner report" }
    dict for {corner sides} $slacks {
        foreach side {max min} {
            if {![dict exists $sides $side]} { error "corner $corner has no $side slack" }
        }
    }
    return $slacks
}

# Worst slack on side (max for setup, min for hold) over the expected corners.
proc flow::worst {slacks side expected} {
    set worst ""
    foreach corner $expected {
        if {![dict exists $slacks $corner $side]} { error "corner $corner is missing" }
        set value [dict get $slacks $corner $side]
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    if {$worst eq ""} { error "no corner expected" }
    # a corner with no constrained path reports an infinite slack
    if {abs($worst) >= 1e6} { error "$side slack $worst ns: no constrained path" }
    return $worst
}

# Lines of one section of an ORFS metrics report, between its title
# (after the rule of = signs) and the next rule.
proc flow::section {text title} {
    set lines [split $text \n]
    set start [lsearch -exact [lmap line $lines {string trim $line}] $title]
    if {$start < 0} { error "no section '$title'" }
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^=+$} [string trim $line]]} break
        if {[regexp {^-+$} [string trim $line]] || [string trim $line] eq ""} continue
        lappend body [string trim $line]
    }
    return $body
}

# Worst slack of one side (max or min) from the final report's paths, the
# worst path of each group, rounded to 10 ps.
proc flow::final_slack {text side} {
    set worst ""
    foreach line [section $text "finish report_checks -path_delay $side"] {
        if {[regexp {^(\S+)\s+slack \((MET|VIOLATED)\)$} $line -> value]} {
            set value [kulon::number $value "final $side slack"]
            if {$worst eq "" || $value < $worst} { set worst $value }
        }
    }
    if {$worst eq ""} { error "final report has no $side path" }
    return $worst
}

# ---- violations ------------------------------------------------------------

# Violations in the detailed router's DRC report: one "violation type:"
# line each, followed by its sources, comment and box.
proc flow::drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^(srcs:|comment:|bbox = )} $line]} {
            error "unparsed line in the DRC report: '$line'"
        }
    }
    return $count
}

# Net antenna violations of the last check_antennas in a log.
proc flow::antenna_count {text} {
    set found [regexp -all -inline {\[INFO ANT-0002\] Found (\S+) net violations} $text]
    if {![llength $found]} { error "no antenna check in the log" }
    set value [lindex $found end]
    if {![string is integer -strict $value] || $value < 0} {
        error "antenna count is not a count: '$value'"
    }
    return $value
}

# ---- size ------------------------------------------------------------------

# {cells area_um2} from report_design_area and the cell type report of the
# final log. Fill, tap and end cells are left out of the count.
proc flow::size {text} {
    if {![regexp {\nDesign area (\S+) um\^2 } $text -> area]} {
        error "final log has no design area"
    }
    set area [kulon::number $area "design area"]

    set lines [split $text \n]
    set start [lsearch -regexp $lines {^Cell type report:}]
    if {$start < 0} { error "final log has no cell type report" }
    set counts [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![regexp {^\s+(\S.*\S)\s+(\d+)\s+\S+$} $line -> kind n]} break
        dict set counts $kind $n
    }
    if {![dict exists $counts Total]} { error "cell type report has no total" }
    set cells [dict get $counts Total]
    foreach kind {"Fill cell" "Tap cell" "Endcap cell"} {
        if {[dict exists $counts $kind]} { incr cells -[dict get $counts $kind] }
    }
    return [list $cells $area]
}
