# ----------------------------------------------------------------------------
# tc.tcl  V_REF temperature coefficient over every trim code
# ----------------------------------------------------------------------------
# signoff command bench: the reference core and its bias in DC over
# -40..85 C (the drawn core, extracted), with the capacitor ratios of
# kulon_sc.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]

kulon::require_env tc {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set dir $env(SIGNOFF_DIR)

# ---- reference core over temperature ---------------------------------------
set deck [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
                    @CORE@ [kulon::core_lines 10]] {* tc: reference core and bias over temperature
.include @HEADER@
.include @NETLIST@
* supply through its source resistance
@CORE@
.control
dc temp -40 85 5
wrdata tc.dat v(VBE1) v(VBE8) v(VBEC)
.endc
.end
}]

if {[catch {
    kulon::ngspice $dir tc.sp $deck
    set rows [kulon::read_table [file join $dir tc.dat] 6]
    set temps [kulon::column $rows 0]
    set vbes  [kulon::column $rows 5]
    set dvbes {}
    foreach row $rows { lappend dvbes [expr {[lindex $row 1] - [lindex $row 3]}] }
    kulon::check_sweep $temps

    # ---- capacitors of kulon_sc --------------------------------------------
    # kulon_sc is not drawn, so its schematic is its netlist; the bench lists
    # only the drawn core, which it simulates extracted
    set carea [kulon::header_carea $env(SIGNOFF_HEADER)]
    set caps  [kulon::subckt_caps [file join $root spice kulon_sc.spice] kulon_sc $carea]

    # ---- every code ---------------------------------------------------------
    set tc_ptat [kulon::tc_ppm $temps $dvbes]
    set entries {}
    for {set pol 0} {$pol < 2} {incr pol} {
        for {set tb 0} {$tb < 8} {incr tb} {
            for {set ta 0} {$ta < 32} {incr ta} {
                set lambda [kulon::sc_lambda [kulon::sc_design $caps $ta $tb]]
                set tc [kulon::vref_tc $temps $dvbes $vbes $lambda $pol]
                lappend entries [list $tc [expr {$pol * 256 + $tb * 32 + $ta}] $lambda]
            }
        }
    }
    set summary [kulon::tc_summary $entries 3500.0 3000.0 4000.0]

    # every code's TC, for the datasheet's plot
    set channel [open [file join $dir codes.dat] w]
    foreach entry $entries {
        lassign $entry tc code
        puts $channel [format "%d %d %d %d %.3f" $code [expr {$code % 32}] [expr {($code / 32) % 8}] \
                           [expr {$code / 256}] $tc]
    }
    close $channel
    set at27 [lsearch -real -exact $temps 27.0]
    if {$at27 < 0} {
        set dvbe27 [kulon::interpolate $temps $dvbes 27.0]
        set vbe27  [kulon::interpolate $temps $vbes 27.0]
    } else {
        set dvbe27 [lindex $dvbes $at27]
        set vbe27  [lindex $vbes $at27]
    }
} message]} {
    puts stderr "tc: $message"
    exit 1
}

set nearest [dict get $summary nearest]
puts [format "tc_min_ppm = %.2f" [lindex [dict get $summary min] 0]]
puts [format "tc_max_ppm = %.2f" [lindex [dict get $summary max] 0]]
puts [format "tc_ptat_ppm = %.2f" $tc_ptat]
puts [format "code_3500 = %d" [lindex $nearest 1]]
puts [format "tc_3500_ppm = %.2f" [lindex $nearest 0]]
set code [lindex $nearest 1]
puts [format "pol_3500 = %d" [expr {$code / 256}]]
puts [format "tb_3500 = %d" [expr {($code / 32) % 8}]]
puts [format "ta_3500 = %d" [expr {$code % 32}]]
puts [format "tc_step_max_ppm = %.2f" [dict get $summary gap]]
puts [format "dvbe_mv = %.4f" [expr {1e3 * $dvbe27}]]
puts [format "vbe_mv = %.3f" [expr {1e3 * $vbe27}]]
