# ----------------------------------------------------------------------------
# test_model.tcl  Known-answer tests of the gain-error, INL and DR figures
# ----------------------------------------------------------------------------

source [file join $root scripts model.tcl]

# ---- synthetic sweeps ------------------------------------------------------

set sweep {}
for {set t -40} {$t <= 85} {incr t} { lappend sweep [expr {double($t)}] }

# Worst signed gain error, in percent, of a reference v(T) against the
# 3500 ppm/C shunt after a trim at 27 C, summed directly.
proc direct_gain_error {temps values} {
    set v27 [lindex $values [lsearch -real -exact $temps 27.0]]
    set worst 0.0
    foreach t $temps v $values {
        set r [expr {1.0 + 3.5e-3 * ($t - 27.0)}]
        set e [expr {100.0 * ($r / $v * $v27 - 1.0)}]
        if {abs($e) > abs($worst)} { set worst $e }
    }
    return $worst
}

# dVBE with a known slope a and curvature b, VBE flat
proc curved {temps a b} {
    lmap t $temps { expr {0.055 * (1.0 + $a * ($t - 27.0) + $b * ($t - 27.0) ** 2)} }
}
set flat [lmap t $sweep { expr {0.6} }]

near balance_linear_tracks \
    {model::balance_gain_error $sweep [curved $sweep 3.5e-3 0.0] [lmap t $sweep {expr 0.0}] 1e9 0} \
    0.0 1e-9
# (1 - 67 a) / (1 - 67 a + 4489 b) - 1 at -40 C
near balance_curvature \
    {model::balance_gain_error $sweep [curved $sweep 3.5e-3 1e-6] [lmap t $sweep {expr 0.0}] 1e9 0} \
    [expr {100.0 * ((1.0 - 67 * 3.5e-3) / (1.0 - 67 * 3.5e-3 + 4489 * 1e-6) - 1.0)}] 1e-6

# dVBE and a -1.6 mV/K VBE that give exactly 3500 ppm/C at lambda = 1000
# with the CTAT term subtracted (POL = 0)
set lambda 1000.0
set alpha [expr {((0.055 - 0.6 / $lambda) * 3.5e-3 + (-1.6e-3) / $lambda) / 0.055}]
set dvbe_tuned [lmap t $sweep { expr {0.055 * (1.0 + $alpha * ($t - 27.0))} }]
set vbe_tuned  [lmap t $sweep { expr {0.6 - 1.6e-3 * ($t - 27.0)} }]
near balance_lambda_right {model::balance_gain_error $sweep $dvbe_tuned $vbe_tuned $lambda 0} 0.0 1e-9
set swapped [direct_gain_error $sweep [lmap d $dvbe_tuned v $vbe_tuned {expr {$d + $v / $lambda}}]]
near balance_lambda_sign_swapped {model::balance_gain_error $sweep $dvbe_tuned $vbe_tuned $lambda 1} \
    $swapped 1e-6
record balance_sign_swap_is_seen [expr {abs($swapped) > 0.5}] "swapped sign moves only $swapped %"
set doubled [direct_gain_error $sweep [lmap d $dvbe_tuned v $vbe_tuned {expr {$d - $v / (2 * $lambda)}}]]
near balance_lambda_doubled {model::balance_gain_error $sweep $dvbe_tuned $vbe_tuned [expr {2 * $lambda}] 0} \
    $doubled 1e-6
record balance_factor_two_is_seen [expr {abs($doubled) > 0.1}] "doubled lambda moves only $doubled %"
refuses balance_truncated \
    {model::balance_gain_error [lrange $sweep 0 100] [lrange $dvbe_tuned 0 100] [lrange $vbe_tuned 0 100] 1000.0 0} \
    {does not cover}

# ---- gain error of the model's readings ------------------------------------

set gain_temps {-40.0 -25.0 -10.0 0.0 15.0 27.0 40.0 55.0 70.0 85.0}
# readings of 2000 counts an ampere, with a relative error a u + b u^2
proc gain_points {temps a b {garble ""}} {
    set points {}
    foreach t $temps {
        set u [expr {$t - 27.0}]
        foreach current {-2.0 -1.0 0.5 2.0} {
            set mean [expr {2000.0 * $current * (1.0 + $a * $u + $b * $u * $u)}]
            set readings [list [expr {$mean - 1.0}] [expr {$mean + 1.0}]]
            if {$garble ne "" && $t == 40.0} { set readings [list $garble $mean] }
            lappend points [list $t $current $readings 0.0]
        }
    }
    return $points
}
set known [gain_points $gain_temps 1e-5 2e-7]
# worst at 85 C: 58 a + 3364 b
near gain_known_worst {dict get [model::gain_error $known 27.0] worst} \
    [expr {100.0 * (58 * 1e-5 + 3364 * 2e-7)}] 1e-9
near gain_known_at {lindex [dict get [model::gain_error $known 27.0] at] 0} 85.0 0
near gain_trim {dict get [model::gain_error $known 27.0] gain} 5e-4 1e-12
near gain_worst_either_order {dict get [model::gain_error [lreverse $known] 27.0] worst} \
    [expr {100.0 * (58 * 1e-5 + 3364 * 2e-7)}] 1e-9
# a falling error is worst at -40 C, where it is positive: -67 a
near gain_negative_worst {dict get [model::gain_error [gain_points $gain_temps -2e-5 0.0] 27.0] worst} \
    [expr {100.0 * 67 * 2e-5}] 1e-9
# the single-conversion worst sees the +-1 count spread: 1/1000 at 0.5 A
near gain_single {dict get [model::gain_error [gain_points $gain_temps 0.0 0.0] 27.0] worst_single} \
    0.1 1e-9
refuses gain_truncated {model::gain_error [gain_points [lrange $gain_temps 0 end-2] 1e-5 0.0] 27.0} \
    {does not cover}
refuses gain_few_temps {model::gain_error [gain_points {-40.0 0.0 27.0 85.0} 1e-5 0.0] 27.0} \
    {fewer than 9}
refuses gain_no_trim_point {model::gain_error [gain_points [lsearch -all -inline -not $gain_temps 27.0] 0.0 0.0] 27.0} \
    {fewer than 9|no reading}
refuses gain_garbled {model::gain_error [gain_points $gain_temps 0.0 0.0 abc] 27.0} {expected|number|non-numeric}
refuses gain_empty {model::gain_error {{27.0 1.0 {} 0.0}} 27.0} {no conversion}

# ---- INL and dynamic range -------------------------------------------------

# a line of slope 2 with one bump of 0.01 at the centre of 9 symmetric
# inputs: the fit takes 0.01/9 of it, so the residual is 0.01 (8/9), or
# 0.01 (8/9) / 2 in input units, of a full scale of 1
set inl_points {}
for {set i -4} {$i <= 4} {incr i} {
    set y [expr {2.0 * $i + 1.0 + ($i == 0 ? 0.01 : 0.0)}]
    lappend inl_points [list [expr {double($i)}] [list $y $y]]
}
near inl_bump {model::inl $inl_points 1.0} [expr {100.0 * 0.01 * 8.0 / 9.0 / 2.0}] 1e-9
near inl_bump_reversed {model::inl [lreverse $inl_points] 1.0} [expr {100.0 * 0.01 * 8.0 / 9.0 / 2.0}] 1e-9
refuses inl_too_few {model::inl [lrange $inl_points 0 1] 1.0} {three or more}

# residuals +e -e -e +e at -3 -1 1 3 are orthogonal to the line: rms e/3 in
# input units with slope 3
set e 0.003
set dr_points [list [list -3.0 [expr {-9.0 + $e}]] [list -1.0 [expr {-3.0 - $e}]] \
                   [list 1.0 [expr {3.0 - $e}]] [list 3.0 [expr {9.0 + $e}]]]
near dr_known {dict get [model::dynamic_range $dr_points 0.04] dr_db} \
    [expr {20.0 * log10(0.04 / ($e / 3.0))}] 1e-9
refuses dr_no_error {model::dynamic_range {{-1.0 -3.0} {0.0 0.0} {1.0 3.0}} 0.04} {no error}

# ---- the controller's arithmetic -------------------------------------------

set cal {{16384 1 0 0.0 2060} {16384 1 1 0.0 2040}}
same offset_mean {model::offset $cal} {2050.0 16384}
near reading_slc0 {model::reading {4096 0 0 0.0 1100} [model::offset $cal]} 587.5 1e-12
near reading_slc1 {model::reading {4096 0 1 0.0 1000} [model::offset $cal]} -487.5 1e-12
refuses offset_order {model::offset [lreverse $cal]} {SLC 0, then SLC 1}

# ---- model results and bits ------------------------------------------------

set scratch [file join [pwd] build tests]
file mkdir $scratch
model::write [file join $scratch good.out] "count 4096 0 0 2.0e-02 2792\nbits 4 0 0 2.0e-02 2 0110\n"
same counts_read {model::read_counts [file join $scratch good.out] 2} \
    {{4096.0 0.0 0.0 0.02 2792.0} {4.0 0.0 0.0 0.02 2.0 0110}}
refuses counts_short {model::read_counts [file join $scratch good.out] 3} {holds 2 conversions}
model::write [file join $scratch garbled.out] "count 4096 0 0 2.0e-02 27x2\n"
refuses counts_garbled {model::read_counts [file join $scratch garbled.out] 1} {not a number}
model::write [file join $scratch bits.out] "bits 4 0 0 2.0e-02 3 0110\n"
refuses bits_mismatch {model::read_counts [file join $scratch bits.out] 1} {do not match}
refuses counts_missing {model::read_counts [file join $scratch none.out] 1} {missing}

same compare_known {model::compare_bits 0110 {0 1 0 0} 1} {count 2 agree 1 differ 1 first 2}
same compare_equal {model::compare_bits 0110 {0 1 1 0} 2} {count 2 agree 0 differ 0 first -1}
refuses compare_length {model::compare_bits 011 {0 1 1 0} 2} {differ in length}

# ---- noise and parameters --------------------------------------------------

# kT/C of 1 pF at 27 C, 64.4 uV, with C_S = C_top
near noise_ktc {dict get [model::noise 1e-12 1e-12 0.0 27.0 0.0 0.0 0.0] ktc} \
    [expr {sqrt(1.380649e-23 * 300.15 / 1e-12)}] 1e-12
# OTA: 1e-16 V^2/Hz over 1 MHz onto C_top = 2 C_S reads 10 uV
near noise_ota {dict get [model::noise 2e-12 1e-12 0.0 27.0 1e-16 1e6 0.0] ota} 1e-5 1e-12
# dVBE: C_A (n1 + n2) against 2 C_S, so v2 (C_A / C_S)^2 / 2
near noise_ref {dict get [model::noise 1e-12 1e-12 1e-12 27.0 0.0 0.0 1e-10] ref} \
    [expr {sqrt(0.5e-10)}] 1e-12
near noise_ref_ratio {dict get [model::noise 1e-12 1e-12 2e-12 27.0 0.0 0.0 1e-10] ref} \
    [expr {sqrt(2e-10)}] 1e-12
refuses params_missing {model::params_text {dvbe 0.055}} {vbec is not set}

# ---- capacitors of a code ----------------------------------------------------

set units [dict create cs_base 100e-15 ca_base 110e-15 cm 300e-15 cbr 10e-15 cw_t 5e-15]
for {set bit 0} {$bit < 5} {incr bit} {
    dict set units cs_b$bit [expr {(1 << $bit) * 1e-15}]
    dict set units ca_b$bit [expr {(1 << $bit) * 2e-15}]
}
for {set unit 1} {$unit <= 7} {incr unit} { dict set units cb$unit [expr {$unit * 3e-15}] }
# TA = 5 selects bits 0 and 2; every unit stays on the top plates
same code_caps_known {
    set k [model::code_caps $units 5 2]
    list [format %.3e [dict get $k cs]] [format %.3e [dict get $k ca]] \
         [format %.4e [dict get $k cb]] [format %.4e [dict get $k ct]]
} [list 1.050e-13 1.200e-13 [format %.4e [expr {6e-15 * 10e-15 / 300e-15}]] \
       [format %.4e [expr {100e-15 + 110e-15 + 31e-15 + 62e-15 + 10e-15 * 290e-15 / 300e-15 + 5e-15}]]]
near code_caps_ctat_off {dict get [model::code_caps $units 31 0] cb} 0.0 0.0
# V_REF = dVBE - VBE C_B' / C_A, full scale C_A V_REF / C_S
near full_scale_known {model::full_scale $units {ta 0 tb 3 pol 0} 0.055 0.6} \
    [expr {110e-15 * (0.055 - 0.6 * (9e-15 * 10e-15 / 300e-15) / 110e-15) / 100e-15}] 1e-15
near full_scale_plus {model::full_scale $units {ta 0 tb 3 pol 1} 0.055 0.6} \
    [expr {110e-15 * (0.055 + 0.6 * (9e-15 * 10e-15 / 300e-15) / 110e-15) / 100e-15}] 1e-15

# ---- the model's parameter file ----------------------------------------------

# a file that the model must refuse: each case is one slip in a good file
set good [file join $root tests cases model_tt.params]
set text [kulon::slurp $good parameters]
set jobs "params @P@\ncode 16 0 0\nconvert 64 0 0 0.02\n"
set cases [dict create \
    duplicate [string map {"vbec " "dvbe "} $text] \
    extra     [regsub -line {^(dvbe\s+\S+)$} $text {\1 7}] \
    garbled   [regsub -line {^(vbec\s+)\S+$} $text {\1x}] \
    missing   [regsub -line {^cw_t\s+\S+\n} $text {}] \
    unknown   "$text\nleak 1e-15\n"]
dict for {name body} $cases {
    set path [model::write [file join $scratch $name.params] $body]
    refuses params_$name [list model::run [file join $scratch run_$name] \
                              [dict create one [string map [list @P@ $path] $jobs]]] {model one:}
}
same params_good_runs {
    lindex [dict get [model::run [file join $scratch run_good] \
                          [dict create one [string map [list @P@ $good] $jobs]]] one] 0 0
} 64.0
