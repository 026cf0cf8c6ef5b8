# ----------------------------------------------------------------------------
# match.tcl  dVBE tracking of one mismatch sample after a trim
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]
source [file join $root scripts offset.tcl]

kulon::require_env match {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set dir $env(SIGNOFF_DIR)

# ---- reference core over temperature ---------------------------------------
# The nominal copy runs the same deck on the header's plain model sections,
# so the trim removes everything but the sample's own tracking error.
set template {* match @NAME@: reference core and bias over temperature
.include @HEADER@
.include @NETLIST@
@CORE@
.control
dc temp -40 85 1
wrdata @NAME@.dat v(VBE1) v(VBE8)
.endc
.end
}

if {[catch {
    set header [kulon::slurp $env(SIGNOFF_HEADER) header]
    set plain [file join $dir nominal_header.spice]
    set channel [open $plain w]
    puts -nonewline $channel [offset::nominal_header $header]
    close $channel

    foreach {name path} [list sample $env(SIGNOFF_HEADER) nominal $plain] {
        kulon::ngspice $dir $name.sp [string map [list @NAME@ $name @HEADER@ $path \
                                                    @NETLIST@ $env(SIGNOFF_NETLIST) \
                                                    @CORE@ [kulon::core_lines 10]] $template]
    }

    foreach name {sample nominal} {
        set rows [kulon::read_table [file join $dir $name.dat] 4]
        set values [dict create]
        foreach t {-40 27 85} {
            set row [offset::row_at $rows $t]
            dict set values $t [expr {[lindex $row 1] - [lindex $row 3]}]
        }
        set $name $values
    }
    set errors [offset::tracking_error $sample $nominal {-40 85} 27]
    lassign [offset::largest $errors] worst_t worst
} message]} {
    puts stderr "match: $message"
    exit 1
}

puts [format "dvbe_err_pct = %.4f" [expr {abs($worst)}]]
puts [format "dvbe_err_cold_pct = %.4f" [dict get $errors -40]]
puts [format "dvbe_err_hot_pct = %.4f" [dict get $errors 85]]
puts [format "dvbe_mv = %.4f" [expr {1e3 * [dict get $sample 27]}]]
puts [format "dvbe_shift_mv = %.4f" [expr {1e3 * ([dict get $sample 27] - [dict get $nominal 27])}]]
