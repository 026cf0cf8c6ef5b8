# ----------------------------------------------------------------------------
# test_kulon.tcl  Known-answer tests of the TC fit and count error
# ----------------------------------------------------------------------------

# ---- synthetic sweeps ------------------------------------------------------

set temps {}
for {set t -40} {$t <= 85} {incr t 5} { lappend temps [expr {double($t)}] }

proc quadratic {temps v0 a b} {
    set values {}
    foreach t $temps {
        set u [expr {$t - 27.0}]
        lappend values [expr {$v0 * (1.0 + $a * $u + $b * $u * $u)}]
    }
    return $values
}

# Least-squares slope of (T - 27)^2 against T on this grid, summed directly.
proc curvature_slope {temps} {
    set mean [expr {([lindex $temps 0] + [lindex $temps end]) / 2.0}]
    set num 0.0; set den 0.0
    foreach t $temps {
        set num [expr {$num + ($t - $mean) * ($t - 27.0) ** 2}]
        set den [expr {$den + ($t - $mean) ** 2}]
    }
    return [expr {$num / $den}]
}
set S [curvature_slope $temps]

# ---- line fit and TC -------------------------------------------------------

same line_fit_known {kulon::line_fit {0 1 2 3} {2 5 8 11}} {3.0 2.0}

near tc_linear_3500 {kulon::tc_ppm $temps [quadratic $temps 0.055 3500e-6 0.0]} 3500.0 0.01
near tc_linear_negative {kulon::tc_ppm $temps [quadratic $temps 0.6 -2600e-6 0.0]} -2600.0 0.01

# curvature: 27 C lies between grid points 25 and 30, where the chord is 6b high
near tc_curved {kulon::tc_ppm $temps [quadratic $temps 0.055 3000e-6 2e-6]} \
    [expr {1e6 * (3000e-6 + 2e-6 * $S) / (1.0 + 6.0 * 2e-6)}] 0.01

# dVBE with an emission coefficient rising 1.5e-4/K: k/q * T * ln 8 * nf(T)
set dvbes {}
foreach t $temps {
    lappend dvbes [expr {8.617333e-5 * ($t + 273.15) * log(8.0) * (1.0 + 1.5e-4 * ($t - 27.0))}]
}
set a_nf [expr {(1.0 + 300.15 * 1.5e-4) / 300.15}]
set b_nf [expr {1.5e-4 / 300.15}]
near tc_nf_term {kulon::tc_ppm $temps $dvbes} \
    [expr {1e6 * ($a_nf + $b_nf * $S) / (1.0 + 6.0 * $b_nf)}] 0.01

# ---- V_REF sign and lambda -------------------------------------------------

set dvbe_lin [quadratic $temps 0.0548 3480e-6 0.0]
set vbe_lin {}
foreach t $temps { lappend vbe_lin [expr {0.6 - 1.6e-3 * ($t - 27.0)}] }

# POL = 0 subtracts VBE/lambda and raises the TC; POL = 1 lowers it
near vref_minus_120 {kulon::vref_tc $temps $dvbe_lin $vbe_lin 120.0 0} \
    [expr {1e6 * (0.0548 * 3480e-6 + 1.6e-3 / 120.0) / (0.0548 - 0.6 / 120.0)}] 0.01
near vref_plus_120 {kulon::vref_tc $temps $dvbe_lin $vbe_lin 120.0 1} \
    [expr {1e6 * (0.0548 * 3480e-6 - 1.6e-3 / 120.0) / (0.0548 + 0.6 / 120.0)}] 0.01
near vref_ctat_off {kulon::vref_tc $temps $dvbe_lin $vbe_lin Inf 0} 3480.0 0.01
near vref_point {kulon::vref 0.055 0.6 3000.0 0} [expr {0.055 - 0.0002}] 1e-12

near lambda_ratio {kulon::lambda 150e-15 5e-15 300e-15 10e-15} 900.0 1e-9
same lambda_off {kulon::lambda 150e-15 0.0 300e-15 10e-15} Inf

# ---- capacitors from a netlist ---------------------------------------------

near carea_from_header {kulon::header_carea tests/cases/header.spice} 2.0e-15 1e-25
near carea_scaled_corner {kulon::header_carea tests/cases/header_scaled.spice} 2.2e-15 1e-25
refuses carea_formula {kulon::header_carea tests/cases/header_formula.spice} {not a number}
set caps [kulon::subckt_caps tests/cases/sc_caps.spice kulon_sc 2.0e-15]
near cap_cmim_value {lindex [dict get $caps xcap] 0} 201.6e-15 1e-20
near cap_continued_line {lindex [dict get $caps xcsn4] 0} 50.8e-15 1e-20
near cap_plain_c {lindex [dict get $caps cw_mp] 0} 5e-15 1e-22
near sc_lambda_code {kulon::sc_lambda [kulon::sc_design $caps 5 3]} 1518.5766 0.01
near sc_ratio_code {kulon::sc_ratio [kulon::sc_design $caps 5 3]} 1.8240315 1e-6
same sc_lambda_tb0 {kulon::sc_lambda [kulon::sc_design $caps 5 0]} Inf

# ---- count error -----------------------------------------------------------

# C_A != C_S: FS_mod = 1.25 * 55 mV, x = 0.2909, balance at 165.24 ones
near count_err_above {kulon::count_err 166 256 0.020 250e-15 200e-15 0.055} 0.76364 1e-4
near count_err_below {kulon::count_err 160 256 0.020 250e-15 200e-15 0.055} 5.23636 1e-4
near count_err_negative {kulon::count_err 91 256 -0.020 250e-15 200e-15 0.055} 0.23636 1e-4
near fs_mod_once {kulon::fs_mod 250e-15 200e-15 0.055} 0.06875 1e-12

# ---- choosing the worst ----------------------------------------------------

set entries {{3600 1 a} {2900 2 b} {4100 3 c} {3490 4 d} {3520 5 e}}
foreach order {forward reverse} {
    if {$order eq "reverse"} { set entries [lreverse $entries] }
    set summary [kulon::tc_summary $entries 3500.0 3000.0 4000.0]
    same tc_min_$order {lindex [dict get $summary min] 1} 2
    same tc_max_$order {lindex [dict get $summary max] 1} 3
    same tc_nearest_$order {lindex [dict get $summary nearest] 1} 4
    near tc_gap_$order {dict get $summary gap} 590.0 1e-9
}

same worst_forward {kulon::worst {main 0.4 slc 2.5 cal 1.0}} {slc 2.5}
same worst_reverse {kulon::worst {cal 1.0 slc 2.5 main 0.4}} {slc 2.5}
refuses worst_empty {kulon::worst {}} {no values}

# ---- refused inputs --------------------------------------------------------

refuses table_missing {kulon::read_table tests/cases/no_such.dat 4} missing
refuses table_garbled {kulon::read_table tests/cases/garbled.dat 4} {not a number}
refuses table_short_row {kulon::read_table tests/cases/short_row.dat 4} {expected 4 columns}
refuses table_empty {kulon::read_table tests/cases/empty.dat 4} {no rows}
refuses number_nan {kulon::number nan test} {not a number}
refuses sweep_no_cold {kulon::tc_ppm [lrange $temps 1 end] [lrange $dvbe_lin 1 end]} {does not cover}
refuses sweep_no_hot {kulon::tc_ppm [lrange $temps 0 end-1] [lrange $dvbe_lin 0 end-1]} {does not cover}
refuses sweep_descending {kulon::tc_ppm [lreverse $temps] $dvbe_lin} {does not ascend}
refuses header_no_cap {kulon::header_carea tests/cases/header_nocap.spice} cornerCAP
refuses netlist_no_cell {kulon::subckt_caps tests/cases/sc_caps.spice kulon_none 2e-15} {no capacitors}
refuses lambda_negative {kulon::vref 0.055 0.6 -100.0 0} positive
refuses fs_zero_cs {kulon::fs_mod 250e-15 0.0 0.055} positive

# ---- waveform sampling -----------------------------------------------------

# a bit that rises at 1.5 and falls at 3.5 with 0.1 edges, on a 1.2 V rail
set wave_t {0.0 1.5 1.6 3.5 3.6 5.0}
set wave_v {0.0 0.0 1.2 1.2 0.0 0.0}
same bits_known {kulon::bits [kulon::sample_series $wave_t $wave_v {1.0 2.0 3.0 4.0}] 1.2} {0 1 1 0}
near sample_mid_edge {lindex [kulon::sample_series $wave_t $wave_v {1.55}] 0} 0.6 1e-12
refuses bits_undecided {kulon::bits [kulon::sample_series $wave_t $wave_v {1.55}] 1.2} neither
refuses sample_outside {kulon::sample_series $wave_t $wave_v {6.0}} outside
near mean_known {kulon::mean {1.0 2.0 6.0}} 3.0 1e-12

# ---- simulator logs --------------------------------------------------------

same log_clean {file tail [kulon::check_log tests/cases/ngspice_clean.log]} ngspice_clean.log
refuses log_error {kulon::check_log tests/cases/ngspice_error.log} {unknown subckt}
refuses log_timestep {kulon::check_log tests/cases/ngspice_timestep.log} {timestep}
refuses log_missing {kulon::check_log tests/cases/no_such.log} {ngspice log .* is missing}

# ---- residue readout -------------------------------------------------------

# A balanced count leaves the input on C_I: 1 mV of residue on 0.5 pF over 32
# cycles of 250 fF is -62.5 uV; one extra subtraction adds 2 * 250 fF * 55 mV
near residue_only {kulon::residue_input 1e-3 16 32 250e-15 250e-15 0.055 0.5e-12} -62.5e-6 1e-12
near residue_negative {kulon::residue_input -1e-3 16 32 250e-15 250e-15 0.055 0.5e-12} 62.5e-6 1e-12
near residue_one_more {kulon::residue_input 1e-3 17 32 250e-15 250e-15 0.055 0.5e-12} 3.375e-3 1e-10
near residue_ca_cs {kulon::residue_input 0.0 17 32 500e-15 250e-15 0.055 0.5e-12} 6.875e-3 1e-10
refuses residue_no_cycles {kulon::residue_input 0.0 0 0 250e-15 250e-15 0.055 0.5e-12} cycles

# ---- residue-corrected count ---------------------------------------------------
# C_A = 225 fF, C_S = 225 fF, V_REF = 55 mV, C_I = 0.5 pF, 20 mV for 256
# cycles: the balance is 256 (1 + 20/55) / 2 = 174.545. A count of 175 with
# the residue that makes up the 0.455 extra counts balances exactly.
set dvci_balanced [expr {2.0 * 225e-15 * 0.055 * (175 - 174.54545454545453) / 0.5e-12}]
near residue_balanced {kulon::residue_counts $dvci_balanced 175 256 0.020 225e-15 225e-15 0.055 0.5e-12} 0.0 1e-9
# no residue: the count's own distance from the balance, with its sign
near residue_plain {kulon::residue_counts 0.0 175 256 0.020 225e-15 225e-15 0.055 0.5e-12} 0.4545454545 1e-6
near residue_plain_low {kulon::residue_counts 0.0 174 256 0.020 225e-15 225e-15 0.055 0.5e-12} -0.5454545455 1e-6
# a residue of the wrong sign doubles the distance instead of removing it
near residue_sign {kulon::residue_counts [expr {-$dvci_balanced}] 175 256 0.020 225e-15 225e-15 0.055 0.5e-12} 0.909090909 1e-6
# C_S twice C_A doubles the input's share of the balance
near residue_ratio {kulon::residue_counts 0.0 128 256 0.010 100e-15 200e-15 0.055 0.5e-12} \
    [expr {-256 * 0.020 / 0.055 / 2.0}] 1e-6
refuses residue_no_cycles {kulon::residue_counts 0.0 0 0 0.020 225e-15 225e-15 0.055 0.5e-12} {cycles}
refuses residue_no_reference {kulon::residue_counts 0.0 10 20 0.020 225e-15 225e-15 0.0 0.5e-12} {V_REF}

# ---- progress of the main conversion ----------------------------------------
source [file join $root scripts main.tcl]
near main_simulated {main::simulated " Reference value :  1.2e-05\r Reference value :  3.5e-04\r"} 3.5e-04 1e-12
same main_simulated_none {main::simulated "Circuit: kulon\n"} -1
refuses main_simulated_garbled {main::simulated " Reference value :  1.2e-05x "} {number}
near main_stop {main::stop_time "* deck\ntran 10n 1.082e-3 0 20n\n"} 1.082e-3 1e-12
near main_stop_prefix {main::stop_time "tran 10n 1082u 0 20n"} 1.082e-3 1e-12
refuses main_no_tran {main::stop_time "* deck\n.end\n"} {no tran}
# balance of 256 cycles at 20 mV with FS_mod = 55 mV: 256 (1 + 20/55) / 2
near balance_known {kulon::balance 256 0.020 225e-15 225e-15 0.055} 174.5454545 1e-6
# C_A twice C_S doubles the full scale and halves the input's share
near balance_ratio {kulon::balance 256 0.020 2.0 1.0 0.055} [expr {128 * (1 + 0.020 / 0.110)}] 1e-9

# ---- processes side by side ------------------------------------------------

set side [file join [pwd] build tests parallel]
file mkdir $side
same parallel_all_pass {kulon::parallel $side {one {echo one} two {echo two}}} ""
same parallel_logs {string trim [kulon::slurp [file join $side two.log] log]} two
same parallel_names_failure {
    regexp -inline {two failed} [kulon::parallel $side {one true two false}]
} {{two failed}}
refuses ngspice_parallel_fails {kulon::ngspice_parallel $side {broken {* deck with no end
.control
quit 1
.endc}}} {ngspice: .*broken failed|ngspice: broken}
