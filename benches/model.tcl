# ----------------------------------------------------------------------------
# model.tcl  Gain error, INL and dynamic range on the loop model
# ----------------------------------------------------------------------------
# signoff command bench. Block runs at the corner give the model its
# parameters: dVBE and VBE of the reference core (extracted) over -40..85 C,
# the OTA's open-loop gain at each temperature of the gain sweep and its
# noise, and the capacitors of kulon_sc from the netlist. The model
# (model/kulon_loop.sv) then converts in Icarus as kulon_ctrl runs it:
# calibration in both SLC states, 4096-cycle conversions with SLC alternating.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]
source [file join $root scripts model.tcl]

kulon::require_env model {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD}
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set corner_temp [expr {double($env(SIGNOFF_TEMP))}]

# temperatures of the gain sweep; 27 C is the trim
set gain_temps {-40.0 -25.0 -10.0 0.0 15.0 27.0 40.0 55.0 70.0 85.0}
set gain_currents {-2.0 -1.0 -0.5 0.5 1.0 2.0}
set steps 16
set noise_seeds {11 12 13 14 15 16 17 18}

if {[catch {
    set blocks [model::blocks $dir $header $netlist $gain_temps $corner_temp]
    foreach name {caps c k temps dvbes vbecs a0 fu noise} { set $name [dict get $blocks $name] }

    # ---- fixed code against the best one -------------------------------------
    set best ""
    set fixed ""
    for {set pol 0} {$pol < 2} {incr pol} {
        for {set tb 0} {$tb < 8} {incr tb} {
            if {$tb == 0 && $pol == 1} continue
            for {set ta 0} {$ta < 32} {incr ta} {
                set lambda [kulon::sc_lambda [kulon::sc_design $caps $ta $tb]]
                if {[catch {model::balance_gain_error $temps $dvbes $vbecs $lambda $pol} error]} continue
                set entry [list [expr {abs($error)}] $ta $tb $pol $error]
                if {$best eq "" || [lindex $entry 0] < [lindex $best 0]} { set best $entry }
                if {$ta == [dict get $model::code ta] && $tb == [dict get $model::code tb]
                        && $pol == [dict get $model::code pol]} { set fixed $entry }
            }
        }
    }
    if {$fixed eq ""} { error "the fixed code has no positive V_REF over the sweep" }

    # ---- parameter files ---------------------------------------------------
    set params [dict create]
    foreach t [lsort -real -unique [concat $gain_temps $corner_temp]] {
        set values [model::values $blocks $t 0.0 0.0 0.0 1]
        dict set params $t [model::write [file join $dir params_[model::tag $t].txt] \
                                [model::params_text $values]]
        dict set fs $t [model::full_scale $c $model::code [dict get $values dvbe] [dict get $values vbec]]
    }

    # ---- gain sweep, two halves side by side -----------------------------------
    # every job sets the fixed code and calibrates first
    set opening "[model::code_line $model::code][model::cal_lines]"
    set jobs [dict create]
    set half [expr {[llength $gain_temps] / 2}]
    foreach name {gain_low gain_high} temps_part [list [lrange $gain_temps 0 $half-1] \
                                                        [lrange $gain_temps $half end]] {
        set text ""
        foreach t $temps_part {
            set lsb [expr {2.0 * [dict get $fs $t] / $model::nconv}]
            append text "params [dict get $params $t]\n$opening"
            foreach current $gain_currents {
                append text [model::stepped_lines [expr {[model::shunt_at $t] * $current}] $lsb $steps]
            }
        }
        dict set jobs $name $text
    }

    # ---- INL at the corner: 33 currents over full scale --------------------------
    set lsb [expr {2.0 * [dict get $fs $corner_temp] / $model::nconv}]
    set text "params [dict get $params $corner_temp]\n$opening"
    set inl_currents {}
    for {set i 0} {$i < 33} {incr i} {
        set current [expr {-2.5 + 5.0 * $i / 32.0}]
        lappend inl_currents $current
        append text [model::stepped_lines [expr {[model::shunt_at $corner_temp] * $current}] $lsb $steps]
    }
    dict set jobs inl $text

    # ---- dynamic range: 33 inputs over +-40 mV, 8 noise seeds -------------------
    # each input sits 2.5 mV from the last plus a golden-ratio fraction of an
    # LSB, so that together they sample the quantization error evenly
    set text "params [dict get $params $corner_temp]\n$opening"
    set dr_inputs {}
    for {set i 0} {$i < 33} {incr i} {
        set fraction [expr {fmod($i * 0.6180339887, 1.0) - 0.5}]
        lappend dr_inputs [expr {-0.040 + 0.080 * $i / 32.0 + $fraction * $lsb}]
    }
    set conversion 0
    foreach seed $noise_seeds {
        append text "seed $seed\n"
        foreach vs $dr_inputs {
            append text [format "convert %d 0 %d %.9e\n" $model::nconv [expr {$conversion % 2}] $vs]
            incr conversion
        }
    }
    dict set jobs dr $text

    # the same inputs without noise: quantization alone
    set quiet [model::values $blocks $corner_temp 0.0 0.0 0.0 1]
    dict set quiet noise_v 0.0
    set quiet [model::write [file join $dir params_quiet.txt] [model::params_text $quiet]]
    set text "params $quiet\n$opening"
    set conversion 0
    foreach vs $dr_inputs {
        append text [format "convert %d 0 %d %.9e\n" $model::nconv [expr {$conversion % 2}] $vs]
        incr conversion
    }
    dict set jobs quiet $text

    set start [clock milliseconds]
    set results [model::run $dir $jobs]
    set model_s [expr {([clock milliseconds] - $start) / 1000.0}]

    # ---- figures -------------------------------------------------------------
    set points {}
    foreach name {gain_low gain_high} temps_part [list [lrange $gain_temps 0 $half-1] \
                                                        [lrange $gain_temps $half end]] {
        set rows [dict get $results $name]
        set per_temp [expr {2 + [llength $gain_currents] * $steps}]
        foreach t $temps_part {
            set block [lrange $rows 0 $per_temp-1]
            set rows [lrange $rows $per_temp end]
            set offset [model::offset [lrange $block 0 1]]
            set lsb [expr {2.0 * [dict get $fs $t] / $model::nconv}]
            set step [expr {$lsb / $steps / [model::shunt_at $t]}]
            foreach current $gain_currents index [lsearch -all $gain_currents *] {
                set readings [model::readings $block [expr {2 + $index * $steps}] $steps $offset]
                lappend points [list $t $current $readings $step]
            }
        }
    }
    set gain [model::gain_error $points $model::tref]

    set rows [dict get $results inl]
    set offset [model::offset [lrange $rows 0 1]]
    set inl_points {}
    foreach current $inl_currents index [lsearch -all $inl_currents *] {
        lappend inl_points [list $current [model::readings $rows [expr {2 + $index * $steps}] $steps $offset]]
    }
    set inl [model::inl $inl_points 2.5]

    # records for the datasheet's plots
    set text ""
    foreach entry [dict get $gain each] {
        append text [format "%.1f %.2f %.5f\n" {*}$entry]
    }
    model::write [file join $dir gain.dat] $text
    set text ""
    foreach current $inl_currents residual [model::inl_residuals $inl_points 2.5] {
        append text [format "%.4f %.5f\n" $current $residual]
    }
    model::write [file join $dir inl.dat] $text

    set rows [dict get $results dr]
    set offset [model::offset [lrange $rows 0 1]]
    set dr_points [lmap row [lrange $rows 2 end] {list [lindex $row 3] [model::reading $row $offset]}]
    set dr [model::dynamic_range $dr_points 0.040]
    set rows [dict get $results quiet]
    set offset [model::offset [lrange $rows 0 1]]
    set quiet_points [lmap row [lrange $rows 2 end] {list [lindex $row 3] [model::reading $row $offset]}]
    set quantization [model::dynamic_range $quiet_points 0.040]

} message]} {
    puts stderr "model: $message"
    exit 1
}

puts [format "gain_err_pct = %.4f" [expr {abs([dict get $gain worst])}]]
puts [format "gain_err_signed_pct = %.4f" [dict get $gain worst]]
puts [format "gain_err_single_pct = %.4f" [expr {abs([dict get $gain worst_single])}]]
puts [format "gain_err_at_c = %.1f" [lindex [dict get $gain at] 0]]
puts [format "gain_err_at_a = %.2f" [lindex [dict get $gain at] 1]]
dict for {t error} [dict get $gain per_temp] {
    puts [format "gain_err_%s_pct = %.4f" [string map {- m . p} [format %.0f $t]] $error]
}
puts [format "inl_pct = %.4f" [expr {abs($inl)}]]
puts [format "inl_signed_pct = %.4f" $inl]
puts [format "dr_db = %.2f" [dict get $dr dr_db]]
puts [format "e_rms_uv = %.3f" [expr {1e6 * [dict get $dr rms]}]]
puts [format "q_rms_uv = %.3f" [expr {1e6 * [dict get $quantization rms]}]]
puts [format "fs_mod_mv = %.4f" [expr {1e3 * [dict get $fs $corner_temp]}]]
puts [format "noise_cycle_uv = %.2f" [expr {1e6 * [dict get $noise total]}]]
puts [format "thermal_uv = %.3f" [expr {1e6 * [dict get $noise total] / sqrt($model::nconv)}]]
puts [format "noise_ktc_uv = %.2f" [expr {1e6 * [dict get $noise ktc]}]]
puts [format "noise_ota_uv = %.2f" [expr {1e6 * [dict get $noise ota]}]]
puts [format "noise_ref_uv = %.2f" [expr {1e6 * [dict get $noise ref]}]]
puts [format "a0_db = %.2f" [expr {20.0 * log10([model::a0_at $a0 $corner_temp])}]]
foreach t $gain_temps {
    puts [format "a0_%s_db = %.2f" [string map {- m . p} [format %.0f $t]] [expr {20.0 * log10([dict get $a0 $t])}]]
}
puts [format "fu_mhz = %.3f" [expr {$fu / 1e6}]]
puts [format "code_fixed = %d" [expr {[dict get $model::code pol] * 256 + [dict get $model::code tb] * 32 + [dict get $model::code ta]}]]
puts [format "balance_err_fixed_pct = %.4f" [lindex $fixed 4]]
puts [format "code_best = %d" [expr {[lindex $best 3] * 256 + [lindex $best 2] * 32 + [lindex $best 1]}]]
puts [format "balance_err_best_pct = %.4f" [lindex $best 4]]
puts [format "dvbe_mv = %.4f" [expr {1e3 * [kulon::interpolate $temps $dvbes $corner_temp]}]]
puts [format "model_s = %.1f" $model_s]
