# ----------------------------------------------------------------------------
# offset.tcl  Loop and block offsets of one mismatch sample
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]
source [file join $root scripts offset.tcl]
source [file join $root scripts model.tcl]

kulon::require_env offset {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# The integrator runs at zero input with the DAC pattern that the loop itself
# holds there: d alternates, starting from the comparator's decision on the
# state that the reset leaves. The chopped OTA offset moves the state one
# way for 8 cycles and back for the next 8, so the comparator may repeat a
# decision; the pattern then takes that decision and the run is repeated,
# until the comparator's own decisions follow the pattern in every cycle.
#
# offset_precal_uv is the loop's input offset before calibration in steady
# chopping: the change of C_I's charge over one chopper period, counted
# cycles 4 to 19 (8 transfers in each set, one flip each way), less the
# reference charge of the ones and zeros of those cycles, referred to the
# input through C_S, less the pins' own difference. It leaves out the first
# cycles after reset, and a 16-cycle conversion from reset holds one flip,
# not two.
set options [dict create current 0.0 ta 16 tb 0 resets $offset::resets \
                 cycles $offset::cycles]
set period [expr {2 * $offset::chop}]

if {[catch {
    set carea  [kulon::header_carea $header]
    set caps   [kulon::subckt_caps $netlist kulon_sc $carea]
    set design [kulon::sc_design $caps [dict get $options ta] [dict get $options tb]]
    set lambda [kulon::sc_lambda $design]
    set ca [expr {([dict get $design p ca] + [dict get $design n ca]) / 2.0}]
    set cs [expr {([dict get $design p cs] + [dict get $design n cs]) / 2.0}]
    set ci [expr {([lindex [dict get $caps xcip] 0] + [lindex [dict get $caps xcin] 0]) / 2.0}]
    set vdd $env(SIGNOFF_VDD)

    # ---- operating point ---------------------------------------------------
    kulon::ngspice $dir bias.sp [offset::bias_deck bias $header $netlist]
    set hints [offset::nodeset [file join $dir bias.op]]
    kulon::ngspice $dir start.sp \
        [offset::drift_deck start [dict merge $options {pattern {1 0}}] $header $netlist $vdd $hints ""]
    set cmp [offset::printed [file join $dir start.cmp] v(xota.cmp)]
    set cm [expr {([offset::printed [file join $dir start.int] v(intp)]
                   + [offset::printed [file join $dir start.int] v(intn)]) / 2.0}]
    set cpu [expr {[offset::cpu [file join $dir bias.log]] + [offset::cpu [file join $dir start.log]]}]

    # ---- comparator --------------------------------------------------------
    # a coarse ramp over +-20 mV, then a fine one about its threshold, at the
    # integrator's output common mode
    set centre 0.0
    foreach {name span steps} {coarse 40e-3 40 fine 2e-3 40} {
        kulon::ngspice $dir $name.sp [offset::comp_deck $name $header $netlist \
                                          $cm $centre $span $steps]
        lassign [offset::comp_decisions [file join $dir $name.dat] $steps $vdd] inputs bits
        lassign [offset::threshold $inputs $bits] centre hysteresis
        set cpu [expr {$cpu + [offset::cpu [file join $dir $name.log]]}]
    }

    # ---- integrator drift --------------------------------------------------
    # A comparator whose offset lies within a fraction of a mV of the reset
    # state may decide either way in cycle 0: the correction covers it.
    set pattern [offset::loop_pattern $centre 0.0]
    set run ""
    for {set runs 1} {$runs <= $offset::tries} {incr runs} {
        set trial [dict merge $options [dict create pattern $pattern]]
        kulon::ngspice $dir drift.sp \
            [offset::drift_deck drift $trial $header $netlist $vdd $hints $cmp]
        set cpu [expr {$cpu + [offset::cpu [file join $dir drift.log]]}]
        set figures [offset::drift_figures [file join $dir drift.dat] \
                         [dict get $options resets] [dict get $options cycles] $vdd]
        if {[offset::follows [dict get $figures decisions] $pattern]} {
            set run $figures
            break
        }
        set pattern [offset::corrected $pattern [dict get $figures decisions]]
    }
    if {$run eq ""} { error "the comparator left the DAC pattern in each of $offset::tries runs" }
    foreach name {coarse fine} {
        if {[offset::draw [file join $dir $name.draw]] != [offset::draw [file join $dir drift.draw]]} {
            error "the $name deck drew another comparator than the drift deck"
        }
    }

    set states [dict get $run states]
    set vref [kulon::vref [dict get $run dvbe] 0.0 $lambda 0]
    set precal [expr {[kulon::residue_input [offset::drift $states $offset::first $period] \
                           [offset::ones $pattern $period $offset::first] $period $ca $cs $vref $ci]
                      - [dict get $run vs]}]

    # ---- after calibration, in the loop model ----------------------------------
    # The shunt carries 2 A (40 mV) in the first calibration half and -1 A in
    # the second. The model opens the pins under CAL as kulon_sc does; the
    # transistor evidence that they keep 40 mV out is the states bench.
    set calibrated [model::calibrated_offset [file join $dir model] $header $netlist \
                        [dict get $run ota] $centre {0.040 -0.020}]
} message]} {
    puts stderr "offset: $message"
    exit 1
}

puts [format "offset_precal_uv = %.3f" [expr {1e6 * $precal}]]
puts [format "offset_cal_uv = %.3f" [expr {1e6 * abs([dict get $calibrated offset])}]]
puts [format "offset_cal_signed_uv = %.3f" [expr {1e6 * [dict get $calibrated offset]}]]
puts [format "offset_uncal_model_uv = %.3f" [expr {1e6 * [dict get $calibrated uncalibrated]}]]
puts [format "ota_offset_uv = %.1f" [expr {1e6 * [dict get $run ota]}]]
puts [format "comp_offset_mv = %.4f" [expr {1e3 * $centre}]]
puts [format "comp_hysteresis_mv = %.4f" [expr {1e3 * $hysteresis}]]
puts [format "pattern_first = %d" [lindex $pattern 0]]
puts [format "drift_runs = %d" $runs]
puts [format "step_mv = %.3f" [expr {1e3 * [offset::step $states]}]]
puts [format "cpu_s = %.1f" $cpu]
