# ----------------------------------------------------------------------------
# model.tcl  Parameters, runs and figures of the loop model
# ----------------------------------------------------------------------------

namespace eval model {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
    # shunt of the specification: 20 mOhm at 27 C, TC1 3500 ppm/C
    variable shunt   0.020
    variable shunt_tc 3.5e-3
    variable tref    27.0
    variable ncal    16384
    variable nconv   4096
    # the controller's fixed lambda code: the smallest worst-case gain error
    # over -40..85 C on the charge balance at tt (model bench, code_best)
    variable code    {ta 31 tb 1 pol 0}
    # OTA input pair gates, input chopper junctions and summing-node wire,
    # about 70 fF a side (estimate from the device sizes of kulon_ota and
    # kulon_sc; it only enters through the finite-gain terms)
    variable cp      70e-15
    variable names   {dvbe vbec cs_base ca_base cs_b0 cs_b1 cs_b2 cs_b3 cs_b4
                      ca_b0 ca_b1 ca_b2 ca_b3 ca_b4 cb1 cb2 cb3 cb4 cb5 cb6 cb7
                      cm cbr ci cp cw_t a0 vos_ota vos_static vos_cmp noise_v seed}
}

# ---- shunt -----------------------------------------------------------------

proc model::shunt_at {t} {
    variable shunt
    variable shunt_tc
    variable tref
    return [expr {$shunt * (1.0 + $shunt_tc * ($t - $tref))}]
}

# ---- capacitors ------------------------------------------------------------

# Side means of the kulon_sc capacitors that the model names, in farads.
proc model::capacitors {caps} {
    set value [dict create]
    dict for {name entry} $caps { dict set value $name [lindex $entry 0] }
    set mean {{a b} { expr {($a + $b) / 2.0} }}
    set result [dict create]
    dict set result cs_base [apply $mean [dict get $value xcsp] [dict get $value xcsn]]
    dict set result ca_base [apply $mean [dict get $value xcap] [dict get $value xcan]]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set result cs_b$bit [apply $mean [dict get $value xcsp$bit] [dict get $value xcsn$bit]]
        dict set result ca_b$bit [apply $mean [dict get $value xcap$bit] [dict get $value xcan$bit]]
    }
    for {set unit 1} {$unit <= 7} {incr unit} {
        dict set result cb$unit [apply $mean [dict get $value xcbp$unit] [dict get $value xcbn$unit]]
    }
    set design [kulon::sc_design $caps 0 0]
    dict set result cm [apply $mean [dict get $design p cm] [dict get $design n cm]]
    dict set result cbr [apply $mean [dict get $value xcbrp] [dict get $value xcbrn]]
    dict set result ci  [apply $mean [dict get $value xcip] [dict get $value xcin]]
    # the top-plate wire belongs to the island in phase 2
    dict set result cw_t [apply $mean [dict get $value cw_tp] [dict get $value cw_tn]]
    return $result
}

# C_S, C_A, C_B' and the top-plate capacitance of a code, as the model
# decodes them: every unit of both arrays keeps its top plate on the island.
proc model::code_caps {c ta tb} {
    set cm  [dict get $c cm]
    set cbr [dict get $c cbr]
    set cs [dict get $c cs_base]
    set ca [dict get $c ca_base]
    set ct [expr {$cs + $ca + $cbr * ($cm - $cbr) / $cm + [dict get $c cw_t]}]
    for {set bit 0} {$bit < 5} {incr bit} {
        set ct [expr {$ct + [dict get $c cs_b$bit] + [dict get $c ca_b$bit]}]
        if {($ta >> $bit) & 1} {
            set cs [expr {$cs + [dict get $c cs_b$bit]}]
            set ca [expr {$ca + [dict get $c ca_b$bit]}]
        }
    }
    set cb  [expr {$tb == 0 ? 0.0 : [dict get $c cb$tb] * $cbr / $cm}]
    return [dict create cs $cs ca $ca cb $cb ct $ct]
}

# V_REF and the modulator's full scale of a code: FS_mod = C_A V_REF / C_S
# with V_REF = dVBE -/+ VBE C_B' / C_A.
proc model::full_scale {c code dvbe vbec} {
    set k [code_caps $c [dict get $code ta] [dict get $code tb]]
    set sign [expr {[dict get $code pol] ? 1.0 : -1.0}]
    set vref [expr {$dvbe + $sign * $vbec * [dict get $k cb] / [dict get $k ca]}]
    if {$vref <= 0.0} { error "V_REF of code $code is not positive" }
    return [expr {[dict get $k ca] * $vref / [dict get $k cs]}]
}

# ---- noise -----------------------------------------------------------------

# Input-referred noise a cycle, V rms, differential (an estimate: ngspice has
# no periodic noise analysis). Every bottom plate swaps, so a cycle moves
# 2 C_S V_S; kT/C of the two sampling events on the top-plate capacitance;
# the OTA's white input noise sampled on it at the end of phase 2 over the
# closed loop's noise bandwidth; dVBE sampled twice on C_A, where the two
# sides see it with opposite signs, C_A (n1 + n2) in all.
proc model::noise {ct cs ca temp s_ota f_noise v2_ref} {
    variable boltzmann
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set ktc [expr {$kt * $ct / ($cs * $cs)}]
    set ota [expr {$s_ota * $f_noise * ($ct / (2.0 * $cs)) ** 2}]
    set ref [expr {0.5 * $v2_ref * ($ca / $cs) ** 2}]
    return [dict create ktc [expr {sqrt($ktc)}] ota [expr {sqrt($ota)}] ref [expr {sqrt($ref)}] \
                total [expr {sqrt($ktc + $ota + $ref)}]]
}

# OTA gain at t from a dict temperature -> gain, linear between its points.
proc model::a0_at {a0 t} {
    set temps [lsort -real [dict keys $a0]]
    return [kulon::interpolate $temps [lmap x $temps {dict get $a0 $x}] $t]
}

# ---- block runs ----------------------------------------------------------

proc model::core_deck {header netlist load} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @CORE@ [kulon::core_lines 10] \
                            @LOAD@ $load] {* model: reference core over temperature, noise under the C_A load
.include @HEADER@
.include @NETLIST@
@CORE@
* C_A on each reference line while it samples
Cl1   VBE1  0  @LOAD@
Cl8   VBE8  0  @LOAD@
* noise input of the analysis only: nothing flows into it
Vn    nin   0  dc 0 ac 1
Rn    nin   0  1meg
.control
noise v(VBE1,VBE8) Vn dec 20 10 1g
setplot noise2
print onoise_total > core.noise
dc temp -40 85 1
wrdata core.dat v(VBE1) v(VBE8) v(VBEC)
.endc
.end
}]
}

# OTA open loop in phase 2: inputs held at the outputs through the
# integrator's DC path, outputs loaded as phase 2 loads them, fold chopper
# in set a. The settled SC-CMFB is its DC law, as in the ota bench.
proc model::ota_deck {header netlist load temps} {
    set sweep ""
    foreach t $temps {
        set tag [tag $t]
        append sweep "option temp=$t\nac lin 1 1 1\n"
        append sweep "let a0 = mag((v(OUTP)-v(OUTN))/(v(INP)-v(INN)))\n"
        append sweep "print a0 > a0_$tag.txt\n"
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @LOAD@ $load \
                            @SWEEP@ $sweep] {* model: OTA open-loop gain over temperature, bandwidth and noise
.include @HEADER@
.include @NETLIST@
Vdd   vsrc  0     {vdd}
Rdd   vsrc  VDDA  10
Xbias VDDA  0     PB PBC IOTA  kulon_bias
Xota  VDDA  0     INP INN OUTP OUTN IOTA P1 P1B P2 P2B VCMI CAB CBB  kulon_ota
Vp1   P1    0     0
Vp1b  P1B   0     {vdd}
Vp2   P2    0     {vdd}
Vp2b  P2B   0     0
Vcab  CAB   0     0
Vcbb  CBB   0     {vdd}
Ecm   cmdc  0     vol='v(xota.vbp)+(v(OUTP)+v(OUTN))/2-v(VCMI)'
Lcm   cmdc  xota.cmp 1e15
Lfp   OUTN  INP   1e15
Lfn   OUTP  INN   1e15
Vac   acm   0     dc 0 ac 1
Eap   acp   0     acm 0  0.5
Ean   acn   0     acm 0 -0.5
Cap   acp   INP   1
Can   acn   INN   1
* C_I in series with the island, wire and comparator
Clp   OUTP  0     @LOAD@
Cln   OUTN  0     @LOAD@
.nodeset v(VCMI)=0.5 v(OUTP)=0.5 v(OUTN)=0.5 v(INP)=0.5 v(INN)=0.5
.control
noise v(OUTP,OUTN) Vac dec 20 1k 100meg
setplot noise1
wrdata ota_noise.dat inoise_spectrum
ac dec 20 1 10g
let adb = db((v(OUTP)-v(OUTN))/(v(INP)-v(INN)))
meas ac fu when adb=0
print fu > fu.txt
@SWEEP@
.endc
.end
}]
}

proc model::printed_value {path name} {
    set text [kulon::slurp $path "ngspice print"]
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "$path holds no $name"
    }
    return [kulon::number $value $name]
}

# Block runs at the corner of the header, side by side in dir: the reference
# core over -40..85 C and its noise, the OTA's gain at each of temps, its
# bandwidth and noise at corner_temp, and the capacitors of the netlist.
proc model::blocks {dir header netlist temps corner_temp} {
    variable code
    variable cp
    set carea [kulon::header_carea $header]
    set caps  [kulon::subckt_caps $netlist kulon_sc $carea]
    set c     [capacitors $caps]
    dict set c cp $cp
    set k [code_caps $c [dict get $code ta] [dict get $code tb]]
    set ci [dict get $c ci]
    set island [expr {[dict get $k ct] + $cp}]
    set beta [expr {$ci / ($ci + $island)}]
    set load [expr {$ci * $island / ($ci + $island) + 12e-15}]

    kulon::ngspice_parallel $dir [dict create \
        core [core_deck $header $netlist [dict get $k ca]] \
        ota  [ota_deck $header $netlist $load $temps]]

    set rows [kulon::read_table [file join $dir core.dat] 6]
    set sweep [kulon::column $rows 0]
    kulon::check_sweep $sweep
    set dvbes {}; set vbecs {}
    foreach row $rows {
        lappend dvbes [expr {[lindex $row 1] - [lindex $row 3]}]
        lappend vbecs [lindex $row 5]
    }
    set v2_ref [expr {[printed_value [file join $dir core.noise] onoise_total] ** 2}]
    set a0 [dict create]
    foreach t $temps {
        dict set a0 $t [printed_value [file join $dir a0_[tag $t].txt] a0]
    }
    set fu [printed_value [file join $dir fu.txt] fu]
    set spectrum [kulon::read_table [file join $dir ota_noise.dat] 2]
    set s_ota [expr {[kulon::interpolate [kulon::column $spectrum 0] [kulon::column $spectrum 1] 1e6] ** 2}]
    # single-pole closed loop of phase 2
    set f_noise [expr {acos(-1) / 2.0 * $beta * $fu}]
    set noise [noise [dict get $k ct] [dict get $k cs] [dict get $k ca] $corner_temp \
                   $s_ota $f_noise $v2_ref]
    return [dict create caps $caps c $c k $k temps $sweep dvbes $dvbes vbecs $vbecs \
                a0 $a0 fu $fu noise $noise]
}

# Parameter values of the model at temperature t from model::blocks.
proc model::values {blocks t vos_ota vos_static vos_cmp seed} {
    set temps [dict get $blocks temps]
    return [dict merge [dict get $blocks c] [dict create \
        dvbe [kulon::interpolate $temps [dict get $blocks dvbes] $t] \
        vbec [kulon::interpolate $temps [dict get $blocks vbecs] $t] \
        a0 [a0_at [dict get $blocks a0] $t] vos_ota $vos_ota vos_static $vos_static \
        vos_cmp $vos_cmp noise_v [dict get $blocks noise total] seed $seed]]
}

# File-name tag of a temperature: -40.0 -> m40p0
proc model::tag {t} {
    return [string map {- m . p} $t]
}

# ---- parameter files -------------------------------------------------------

proc model::params_text {values} {
    variable names
    set text ""
    foreach name $names {
        if {![dict exists $values $name]} { error "model parameter $name is not set" }
        set value [dict get $values $name]
        if {![string is double -strict $value]} { error "model parameter $name is not a number: '$value'" }
        append text [format "%-8s %.10e\n" $name $value]
    }
    return $text
}

proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---- runs ------------------------------------------------------------------

# Compiles the model and its job bench once into dir.
proc model::compile {dir} {
    variable root
    file mkdir $dir
    set binary [file join $dir model_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root model kulon_loop.sv] \
                    [file join $root benches model_tb.sv]} message]} {
        error "iverilog: $message"
    }
    return $binary
}

# Runs job lists (dict name -> job text) side by side; returns name -> rows
# {n cal slc vs ones}.
proc model::run {dir jobs} {
    set binary [compile $dir]
    set first_params ""
    dict for {name text} $jobs {
        if {![regexp -line {^params\s+(\S+)} $text -> first]} { error "jobs $name load no parameters" }
        write [file join $dir $name.jobs] $text
        dict set first_params $name $first
    }
    set commands [dict create]
    dict for {name text} $jobs {
        dict set commands $name "vvp -n [list $binary] +kulon_params=[list [dict get $first_params $name]]\
                                 +jobs=$name.jobs +out=$name.out"
    }
    set failed [kulon::parallel $dir $commands]
    set results [dict create]
    dict for {name text} $jobs {
        set log [kulon::slurp [file join $dir $name.log] "model log"]
        if {[regexp -nocase -line {^.*(fatal|error).*$} $log line]} { error "model $name: $line" }
        if {![string match "*model_tb: done*" $log]} { error "model $name did not finish" }
    }
    if {$failed ne ""} { error "vvp: $failed" }
    dict for {name text} $jobs {
        dict set results $name [read_counts [file join $dir $name.out] \
                                    [regexp -all -line {^(convert|trace) } $text]]
    }
    return $results
}

# Rows {n cal slc vs ones} of a model_tb result file, a traced conversion
# with its bits as a sixth field; exactly `expected` rows.
proc model::read_counts {path expected} {
    set rows {}
    set lineno 0
    foreach line [split [kulon::slurp $path "model result"] \n] {
        incr lineno
        if {[string trim $line] eq ""} continue
        set kind [lindex $line 0]
        if {!(($kind eq "count" && [llength $line] == 6) || ($kind eq "bits" && [llength $line] == 7))} {
            error "$path:$lineno: not a count line: '$line'"
        }
        set row {}
        foreach field [lrange $line 1 5] {
            lappend row [kulon::number $field "$path:$lineno"]
        }
        if {$kind eq "bits"} {
            set bits [lindex $line 6]
            if {![regexp {^[01]+$} $bits] || [string length $bits] != [lindex $row 0]
                    || [regexp -all 1 $bits] != [lindex $row 4]} {
                error "$path:$lineno: bits do not match the count"
            }
            lappend row $bits
        }
        lappend rows $row
    }
    if {[llength $rows] != $expected} {
        error "$path holds [llength $rows] conversions, expected $expected"
    }
    return $rows
}

# ---- job lines -------------------------------------------------------------

# Trim pins of a code dict {ta tb pol}.
proc model::code_line {code} {
    return "code [dict get $code ta] [dict get $code tb] [dict get $code pol]\n"
}

# The two calibration conversions, CAL with SLC 0 then 1, at pin voltages
# first and second.
proc model::cal_lines {{first 0} {second 0}} {
    variable ncal
    return [format "convert %d 1 0 %.9e\nconvert %d 1 1 %.9e\n" $ncal $first $ncal $second]
}

# steps conversions about centre (V), stepped by lsb/steps; SLC alternates
# from 0 unless slc is 0 or 1.
proc model::stepped_lines {centre lsb steps {slc alternate}} {
    variable nconv
    set text ""
    for {set j 0} {$j < $steps} {incr j} {
        set state [expr {$slc eq "alternate" ? $j % 2 : $slc}]
        append text [format "convert %d 0 %d %.9e\n" $nconv $state \
                         [expr {$centre + ($j - ($steps - 1) / 2.0) * $lsb / $steps}]]
    }
    return $text
}

# Readings D of count rows first .. first + count - 1 against a stored offset.
proc model::readings {rows first count offset} {
    return [lmap row [lrange $rows $first [expr {$first + $count - 1}]] {reading $row $offset}]
}

# ---- the controller's arithmetic -------------------------------------------

# Stored offset of the two calibration conversions: O = (c+ + c-) / 2.
proc model::offset {cal_rows} {
    if {[llength $cal_rows] != 2} { error "calibration needs two conversions" }
    lassign $cal_rows plus minus
    if {[lindex $plus 1] != 1 || [lindex $minus 1] != 1
            || [lindex $plus 2] != 0 || [lindex $minus 2] != 1} {
        error "calibration conversions must run with CAL and SLC 0, then SLC 1"
    }
    if {[lindex $plus 0] != [lindex $minus 0]} { error "calibration conversions differ in length" }
    return [list [expr {([lindex $plus 4] + [lindex $minus 4]) / 2.0}] [lindex $plus 0]]
}

# D = s (c - O N / N_cal), s = -1 under SLC; counts from mid-scale.
proc model::reading {row offset} {
    lassign $row n cal slc vs ones
    lassign $offset o ncal
    set s [expr {$slc ? -1.0 : 1.0}]
    return [expr {$s * ($ones - $o * $n / double($ncal))}]
}

# ---- figures ---------------------------------------------------------------

# Gain error after one trim at tref. points: list of {temp current readings}
# with readings the D of each stepped conversion and current the mean of the
# stepped currents. G is the least-squares gain at tref over its currents.
# Returns dict: worst (%, signed), worst_single (%), at (temp current of the
# worst), per_temp (temp -> worst signed %), each ({temp current %} of every
# point), gain.
proc model::gain_error {points tref} {
    set temps {}
    foreach point $points {
        lassign $point t current readings
        if {[llength $readings] == 0} { error "gain point at $t C holds no conversion" }
        if {$current == 0.0} { error "gain point at $t C has zero current" }
        if {[lsearch -real -exact $temps $t] < 0} { lappend temps $t }
    }
    set temps [lsort -real $temps]
    kulon::check_sweep $temps
    if {[llength $temps] < 9} { error "gain sweep holds [llength $temps] temperatures, fewer than 9" }
    set sxy 0.0; set sxx 0.0
    foreach point $points {
        lassign $point t current readings
        if {abs($t - $tref) > 1e-9} continue
        set mean [kulon::mean $readings]
        set sxy [expr {$sxy + $current * $mean}]
        set sxx [expr {$sxx + $mean * $mean}]
    }
    if {$sxx == 0.0} { error "gain sweep holds no reading at $tref C" }
    set gain [expr {$sxy / $sxx}]
    set worst 0.0; set worst_single 0.0; set at {}
    set per_temp [dict create]
    set each {}
    foreach point $points {
        lassign $point t current readings step
        set error [expr {100.0 * ($gain * [kulon::mean $readings] / $current - 1.0)}]
        lappend each [list $t $current $error]
        if {abs($error) >= abs($worst)} { set worst $error; set at [list $t $current] }
        if {![dict exists $per_temp $t] || abs($error) > abs([dict get $per_temp $t])} {
            dict set per_temp $t $error
        }
        set count [llength $readings]
        for {set j 0} {$j < $count} {incr j} {
            set i_j [expr {$current + ($j - ($count - 1) / 2.0) * $step}]
            set single [expr {100.0 * ($gain * [lindex $readings $j] / $i_j - 1.0)}]
            if {abs($single) > abs($worst_single)} { set worst_single $single }
        }
    }
    return [dict create worst $worst worst_single $worst_single at $at per_temp $per_temp \
                each $each gain $gain]
}

# Residuals of readings ys to their least-squares line against inputs xs,
# referred to the input through the line's slope; what names the figure.
proc model::line_residuals {xs ys what} {
    lassign [kulon::line_fit $xs $ys] slope intercept
    if {$slope == 0.0} { error "$what: readings do not follow the input" }
    return [lmap x $xs y $ys {expr {($y - ($slope * $x + $intercept)) / $slope}}]
}

# Residuals of the mean readings to their least-squares line, in percent of
# full_scale (same unit as the inputs). points: {input readings}.
proc model::inl_residuals {points full_scale} {
    if {[llength $points] < 3} { error "INL needs three or more points" }
    set xs {}; set ys {}
    foreach point $points {
        lassign $point x readings
        lappend xs $x
        lappend ys [kulon::mean $readings]
    }
    return [lmap residual [line_residuals $xs $ys INL] {expr {100.0 * $residual / $full_scale}}]
}

# INL: the largest of those residuals, signed.
proc model::inl {points full_scale} {
    set worst 0.0
    foreach residual [inl_residuals $points $full_scale] {
        if {abs($residual) > abs($worst)} { set worst $residual }
    }
    return $worst
}

# Dynamic range: reference over the rms error of every single reading to
# the least-squares line of all of them, in the input's unit.
# points: {input reading} pairs.
proc model::dynamic_range {points reference} {
    if {[llength $points] < 3} { error "dynamic range needs three or more readings" }
    set xs {}; set ys {}
    foreach point $points { lassign $point x y; lappend xs $x; lappend ys $y }
    set sum 0.0
    foreach residual [line_residuals $xs $ys "dynamic range"] {
        set sum [expr {$sum + $residual ** 2}]
    }
    set rms [expr {sqrt($sum / [llength $xs])}]
    if {$rms == 0.0} { error "dynamic range: no error at all" }
    return [dict create dr_db [expr {20.0 * log10($reference / $rms)}] rms $rms]
}

# Gain error that the charge balance alone leaves at a lambda and polarity:
# the reading is I R(T) / FS_mod(T), trimmed at tref; worst over temps, in
# percent, signed. Inputs are lists over temps.
proc model::balance_gain_error {temps dvbes vbes lambda pol} {
    variable tref
    kulon::check_sweep $temps
    set gains {}
    foreach t $temps dvbe $dvbes vbe $vbes {
        set vref [kulon::vref $dvbe $vbe $lambda $pol]
        if {$vref <= 0.0} { error "V_REF not positive at $t C" }
        lappend gains [expr {$vref / [shunt_at $t]}]
    }
    set at_ref [kulon::interpolate $temps $gains $tref]
    set worst 0.0
    foreach g $gains {
        set error [expr {100.0 * ($at_ref / $g - 1.0)}]
        if {abs($error) > abs($worst)} { set worst $error }
    }
    return $worst
}

# ---- agreement with the transistors ----------------------------------------

# The model's conversion of one transistor run: block runs at the corner in
# dir, then the same code, state, input and length. run holds the
# transistor run's cycles, count, bits and vs; case its code and state.
# Returns dict: count, agree (counts), differ (cycles whose bits differ),
# first (first such cycle, -1 if none).
proc model::agree {dir header netlist temp case run} {
    set blocks [blocks $dir $header $netlist [list $temp] $temp]
    # devices are silent in an ngspice transient, so the model runs quiet
    set values [dict merge [values $blocks $temp 0.0 0.0 0.0 1] {noise_v 0.0}]
    set params [write [file join $dir params_agree.txt] [params_text $values]]
    set n [dict get $run cycles]
    set jobs "params $params\n[code_line $case]"
    append jobs [format "trace %d %d %d %.9e\n" $n [dict get $case cal] [dict get $case slc] [dict get $run vs]]
    set row [lindex [dict get [run $dir [dict create agree $jobs]] agree] 0]
    return [compare_bits [lindex $row 5] [dict get $run bits] [dict get $run count]]
}

# Model bits (a string of 0 and 1) against transistor bits (a list).
proc model::compare_bits {model_bits transistor_bits transistor_count} {
    set model_list [split $model_bits ""]
    if {[llength $model_list] != [llength $transistor_bits]} {
        error "model and transistor conversions differ in length"
    }
    if {[tcl::mathop::+ {*}$transistor_bits] != $transistor_count} {
        error "transistor bits do not add up to its count"
    }
    set differ 0
    set first -1
    foreach m $model_list t $transistor_bits index [lsearch -all $model_list *] {
        if {$m != $t} {
            incr differ
            if {$first < 0} { set first $index }
        }
    }
    set count [regexp -all 1 $model_bits]
    return [dict create count $count agree [expr {abs($count - $transistor_count)}] \
                differ $differ first $first]
}

# ---- offset after calibration ----------------------------------------------

# Offset of the calibrated converter at zero current, in volts. The
# sample's OTA offset, measured in chopper set a, is taken once as lying
# inside the choppers and once as lying behind them, where the chopper
# leaves it; the comparator offset adds to the decision. Calibration with
# CAL in both SLC states, while the shunt carries cal_inputs (V, one a half),
# then `steps` conversions about zero stepped by LSB/steps in each SLC
# state. SLC alone cancels a static offset between the two states, so each
# state's mean is read on its own and the larger one counts.
# Returns dict: offset (signed, the larger), uncalibrated (the same reading
# with the stored offset at mid-scale), fs.
proc model::calibrated_offset {dir header netlist vos_ota vos_cmp cal_inputs {steps 16}} {
    variable code
    variable ncal
    variable nconv
    variable tref
    set blocks [blocks $dir $header $netlist [list $tref] $tref]
    lassign $cal_inputs cal_first cal_second
    set jobs [dict create]
    foreach name {chopped static} ota [list $vos_ota 0.0] behind [list 0.0 $vos_ota] {
        set values [values $blocks $tref $ota $behind $vos_cmp 1]
        set params [write [file join $dir params_$name.txt] [params_text $values]]
        set fs [full_scale [dict get $blocks c] $code [dict get $values dvbe] [dict get $values vbec]]
        set lsb [expr {2.0 * $fs / $nconv}]
        set text "params $params\n[code_line $code][cal_lines $cal_first $cal_second]"
        foreach slc {0 1} {
            append text [stepped_lines 0.0 $lsb $steps $slc]
        }
        dict set jobs $name $text
    }
    set results [run $dir $jobs]
    set worst 0.0
    set uncalibrated 0.0
    dict for {name rows} $results {
        set offset [offset [lrange $rows 0 1]]
        set middle [list [expr {$ncal / 2.0}] $ncal]
        foreach slc {0 1} {
            set first [expr {2 + $slc * $steps}]
            set mean [expr {2.0 * [kulon::mean [readings $rows $first $steps $offset]] / $nconv * $fs}]
            set raw [expr {2.0 * [kulon::mean [readings $rows $first $steps $middle]] / $nconv * $fs}]
            if {abs($mean) > abs($worst)} { set worst $mean }
            if {abs($raw) > abs($uncalibrated)} { set uncalibrated $raw }
        }
    }
    return [dict create offset $worst uncalibrated $uncalibrated fs $fs]
}
