# ----------------------------------------------------------------------------
# plots.tcl  Datasheet curves from the records of a sign-off run
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is the output of `signoff run signoff/kulon.toml` (its spec
# folder holds the benches' records); the PNG files go to OUT_FOLDER.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts kulon.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER"
    exit 2
}
lassign $argv run out
set spec [file join $run spec]
set corners {tt ss_cold ff_hot}

proc record {spec bench corner name} {
    set path [file join $spec $bench $corner $name]
    if {![file readable $path]} { error "record $path is missing" }
    return $path
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} { error "gnuplot: $message" }
}

set style {set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set grid
set key bottom right
}

if {[catch {
    file mkdir $out

    # ---- gain error against temperature, worst current at each point -------
    set lines {}
    foreach corner $corners {
        set rows [kulon::read_table [record $spec model $corner gain.dat] 3]
        set worst [dict create]
        foreach row $rows {
            lassign $row t current error
            if {![dict exists $worst $t] || abs($error) > abs([dict get $worst $t])} {
                dict set worst $t $error
            }
        }
        set data [file join $out gain_$corner.tmp]
        set channel [open $data w]
        foreach t [lsort -real [dict keys $worst]] { puts $channel "$t [dict get $worst $t]" }
        close $channel
        lappend lines "'$data' using 1:2 with linespoints title '$corner'"
    }
    gnuplot "$style
set output '[file join $out gain_error.png]'
set xlabel 'temperature (C)'
set ylabel 'gain error (%), worst of +-0.5, 1, 2 A'
set yrange \[-1:1\]
plot [join $lines {, }], 1 with lines dashtype 2 lc rgb 'red' notitle, -1 with lines dashtype 2 lc rgb 'red' notitle
"

    # ---- INL at each corner --------------------------------------------------
    set lines {}
    foreach corner $corners {
        set path [record $spec model $corner inl.dat]
        kulon::read_table $path 2
        lappend lines "'$path' using 1:2 with linespoints title '$corner'"
    }
    gnuplot "$style
set output '[file join $out inl.png]'
set xlabel 'shunt current (A)'
set ylabel 'INL (% of full scale)'
set yrange \[-0.05:0.05\]
plot [join $lines {, }]
"

    # ---- V_REF TC over the trim codes ------------------------------------------
    set path [record $spec tc tt codes.dat]
    kulon::read_table $path 5
    gnuplot "$style
set output '[file join $out tc_codes.png]'
set xlabel 'TA (C_A code)'
set ylabel 'TC of V_REF (ppm/C)'
set key outside right
plot for \[tb=0:7\] '$path' using (\$4 == 0 && \$3 == tb ? \$2 : 1/0):5 with linespoints pt 7 ps 0.5 title sprintf('TB %d, POL 0', tb), \\
     for \[tb=1:7\] '$path' using (\$4 == 1 && \$3 == tb ? \$2 : 1/0):5 with linespoints dashtype 2 pt 6 ps 0.5 title sprintf('TB %d, POL 1', tb), \\
     3500 with lines lc rgb 'black' dashtype 3 title '3500 ppm/C'
"
    foreach file [glob -nocomplain -directory $out *.tmp] { file delete $file }
} message]} {
    puts stderr "plots: $message"
    exit 1
}
puts "plots: gain_error.png inl.png tc_codes.png in $out"
