# ----------------------------------------------------------------------------
# test_logic.tcl  Known-answer tests of the logic testbench tally
# ----------------------------------------------------------------------------

source [file join $root scripts logic.tcl]

# ---- printouts ---------------------------------------------------------------

set clean "current   1.500 A  y   150031   150031  error    0.310 mA  limit  2.371 mA
gain_trimmed = 34385
offset_sum = 16384
checks = 26927
unknowns = 0
failures = 0
logic_tb.sv:379: \$finish called at 420183693750 (1ps)"

set faulty "FAIL at 4037109.375 ns: CHOP wrong in 4096 cycles of conversion 0, first at counted cycle 8
FAIL at 68044921.875 ns: y 1520 against -1520 (c 2143, offset_sum 16372, SLC 1, G 34375)
UNKNOWN at 101.000 ns: 3 output bits during reset
checks = 120
unknowns = 3
failures = 2
failures_seen = 9"

# ---- tally -------------------------------------------------------------------

same tally_clean {logic::tally $clean} {failures 0 checks 26927 unknowns 0}
same tally_faulty {logic::tally $faulty} {failures 2 checks 120 unknowns 3}
same tally_leading_space {logic::tally "  failures = 4\nchecks =  12 \nunknowns=7"} \
    {failures 4 checks 12 unknowns 7}

refuses tally_no_failures {logic::tally "checks = 12\nunknowns = 0"} {no failures line}
refuses tally_no_unknowns {logic::tally "failures = 0\nchecks = 12"} {no unknowns line}
refuses tally_empty {logic::tally ""} {no failures line}
refuses tally_garbled {logic::tally "failures = 3x\nchecks = 12\nunknowns = 0"} {garbled failures}
refuses tally_negative {logic::tally "failures = -1\nchecks = 12\nunknowns = 0"} {garbled failures}
refuses tally_blank {logic::tally "failures =\nchecks = 12\nunknowns = 0"} {garbled failures}
refuses tally_real {logic::tally "failures = 0\nchecks = 1.2e4\nunknowns = 0"} {garbled checks}
refuses tally_twice {logic::tally "failures = 0\nchecks = 12\nunknowns = 0\nfailures = 1"} {twice}
refuses tally_no_checks {logic::tally "failures = 0\nchecks = 0\nunknowns = 0"} {no checks}

# ---- complaints ------------------------------------------------------------------

same complaints_all {llength [logic::complaints $faulty 20]} 3
same complaints_first {lindex [logic::complaints $faulty 20] 1} \
    "FAIL at 68044921.875 ns: y 1520 against -1520 (c 2143, offset_sum 16372, SLC 1, G 34375)"
same complaints_limit {logic::complaints $faulty 1} \
    [list "FAIL at 4037109.375 ns: CHOP wrong in 4096 cycles of conversion 0, first at counted cycle 8"]
same complaints_none {logic::complaints $clean 20} {}
