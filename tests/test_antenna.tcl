# Tests of scripts/antenna.tcl, the reader of Magic's antennacheck log.
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/antenna.tcl
set cases $root/tests/cases

# the log of the core before its tie-down diode, changed as a case needs
proc violation_log {args} {
    global cases
    string map $args [antenna::slurp $cases/antenna_violation.log]
}

# COUNTS

test count-1 {the core before the diode: one violation, metal2 at SWF} -body {
    antenna::read_log $cases/antenna_violation.log fe_core
} -result 1

test count-2 {the core with the diode: a clean check} -body {
    antenna::read_log $cases/antenna_clean.log fe_core
} -result 0

test count-3 {two gates over their limits, one at a plane's vias} -body {
    antenna::read_log $cases/antenna_two.log fe_core
} -result 2

# LOGS THAT FAIL

test fail-1 {a garbled line inside the check fails} -body {
    antenna::count [violation_log "Gate rect (3585" "Gate rect (35x5"] fe_core
} -returnCodes error -match glob -result {unreadable line in the antennacheck result: Gate rect (35x5*}

test fail-2 {a log without "antennacheck finished." fails} -body {
    antenna::count [violation_log "antennacheck finished.\n" ""] fe_core
} -returnCodes error -result {no single antennacheck result (1 starts, 0 ends)}

test fail-3 {a log without the cell line fails} -body {
    antenna::count [violation_log "antenna: cell fe_core\n" ""] fe_core
} -returnCodes error -result {no single 'antenna: cell fe_core' line: the cell was not loaded}

test fail-4 {an empty file fails} -setup {
    set fh [file tempfile path antenna_empty.log]
    close $fh
} -body {
    antenna::read_log $path fe_core
} -cleanup {
    file delete $path
} -returnCodes error -result {no single 'antenna: cell fe_core' line: the cell was not loaded}

test fail-5 {a missing file fails} -body {
    antenna::read_log $cases/no_such.log fe_core
} -returnCodes error -match glob -result {cannot read*}

test fail-6 {another cell's log fails} -body {
    antenna::read_log $cases/antenna_violation.log seq
} -returnCodes error -result {no single 'antenna: cell seq' line: the cell was not loaded}

test fail-7 {a violation without its ratio fails} -body {
    antenna::count [violation_log "Effective antenna ratio 670.757 > limit 400\n" ""] fe_core
} -returnCodes error -result {no ratio after a violation: Gate rect (3585 -11673) to (3615 -11589)}

test fail-8 {a ratio under its limit fails} -body {
    antenna::count [violation_log "ratio 670.757 > limit 400" "ratio 370.757 > limit 400"] fe_core
} -returnCodes error -match glob -result {a violation under its limit: *}

test fail-9 {a violation that left no feedback fails} -body {
    antenna::count [violation_log "feedback = 6" "feedback = 0"] fe_core
} -returnCodes error -result {1 violations printed but 0 feedback areas: was debug on?}

test fail-10 {feedback from a check that printed nothing fails} -body {
    set text [string map {"antenna: feedback = 0" "antenna: feedback = 2"} \
        [antenna::slurp $cases/antenna_clean.log]]
    antenna::count $text fe_core
} -returnCodes error -result {0 violations printed but 2 feedback areas: was debug on?}

test fail-11 {a Magic script that stopped after the check fails} -body {
    antenna::count [violation_log "antenna: done" ""] fe_core
} -returnCodes error -result {no 'antenna: done' line: the Magic script stopped}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
