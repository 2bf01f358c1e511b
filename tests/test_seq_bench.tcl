package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/seq_bench.tcl
set cases $root/tests/cases/seq

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc counts_of {name} {
    global cases
    seqbench::read_counts [slurp $cases/$name.log] {checks failures} "seq_tb: done"
}

# BENCH OUTPUT

test counts-1 {reads every count, the failures as counted} -body {
    counts_of passed
} -result {checks 249 failures 3}

test counts-2 {a bench that did not finish fails} -body {
    counts_of unfinished
} -returnCodes error -match glob -result {no 'seq_tb: done' line*}

test counts-3 {a count printed twice fails} -body {
    counts_of twice
} -returnCodes error -result {2 'failures =' lines}

test counts-4 {a garbled count fails} -body {
    counts_of garbled
} -returnCodes error -result {unreadable line: failures = x}

test counts-5 {a missing count fails} -body {
    counts_of missing
} -returnCodes error -result {no 'failures =' line}

test counts-6 {a negative count fails} -body {
    counts_of negative
} -returnCodes error -result {unreadable line: failures = -1}

test counts-7 {a name is not matched inside a longer one} -body {
    seqbench::read_counts "checks = 5\nold_failures = 2\nfailures = 1\ndone\n" {checks failures} done
} -result {checks 5 failures 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
