package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/flow/reports.tcl
set cases $root/tests/cases

# ROUTE VIOLATIONS: the final report's entries, equal to the log's last count

test route-1 {a clean route: the last count (0) after an earlier 2} -body {
    flowrpt::route_violations $cases/flow_drc_clean.rpt $cases/flow_route_clean.log
} -result 0

test route-2 {two left: the last count (2) after an earlier 0, two report entries} -body {
    flowrpt::route_violations $cases/flow_drc_two.rpt $cases/flow_route_dirty.log
} -result 2

test route-3 {an empty report against a log that ends with 2 fails} -body {
    flowrpt::route_violations $cases/flow_drc_clean.rpt $cases/flow_route_dirty.log
} -returnCodes error -match glob -result {*lists 0 violations*ends with 2}

test route-4 {a report of 2 against a log that ends with 0 fails} -body {
    flowrpt::route_violations $cases/flow_drc_two.rpt $cases/flow_route_clean.log
} -returnCodes error -match glob -result {*lists 2 violations*ends with 0}

test route-5 {a log cut before the router's summary fails} -body {
    flowrpt::route_violations $cases/flow_drc_clean.rpt $cases/flow_route_cut.log
} -returnCodes error -match glob -result {no "Number of violations" line*}

test route-6 {a missing report fails} -body {
    flowrpt::route_violations $cases/no_such.rpt $cases/flow_route_clean.log
} -returnCodes error -match glob -result {cannot read*}

# ANTENNA VIOLATIONS: the last check_antennas

test antenna-1 {the last check (0 nets) after an earlier 3} -body {
    flowrpt::antenna_violations $cases/flow_antenna.rpt $cases/flow_route_clean.log
} -result 0

test antenna-2 {the last check (3 nets) after an earlier 0} -body {
    flowrpt::antenna_violations $cases/flow_antenna.rpt $cases/flow_route_dirty.log
} -result 3

test antenna-3 {a log without check_antennas fails} -body {
    flowrpt::antenna_violations $cases/flow_antenna.rpt $cases/flow_route_cut.log
} -returnCodes error -match glob -result {no check_antennas summary*}

test antenna-4 {no nets but pins in violation fails} -body {
    flowrpt::antenna_violations $cases/flow_antenna.rpt $cases/flow_antenna_odd.log
} -returnCodes error -match glob -result {*0 nets but 2 pins*}

test antenna-5 {a missing antenna report fails} -body {
    flowrpt::antenna_violations $cases/no_such.log $cases/flow_route_clean.log
} -returnCodes error -match glob -result {cannot read*}

# FIGURES: "name = number" from the timing run

test figures-1 {reads each figure, sign kept} -body {
    set d [flowrpt::figures [flowrpt::slurp $cases/flow_sta_slow.txt] \
               {setup_slack_ns hold_slack_ns antenna_nets}]
    list [dict get $d setup_slack_ns] [dict get $d hold_slack_ns] [dict get $d antenna_nets]
} -result {2.8513 -0.0420 0}

test figures-2 {a garbled figure fails} -body {
    flowrpt::figures [flowrpt::slurp $cases/flow_sta_garbled.txt] {setup_slack_ns hold_slack_ns}
} -returnCodes error -result {hold_slack_ns is not a number: oops}

test figures-3 {a figure printed twice fails} -body {
    flowrpt::figures [flowrpt::slurp $cases/flow_sta_twice.txt] {setup_slack_ns hold_slack_ns}
} -returnCodes error -result {hold_slack_ns is printed twice}

test figures-4 {a missing figure fails} -body {
    flowrpt::figures [flowrpt::slurp $cases/flow_sta_slow.txt] {setup_slack_ns width_um}
} -returnCodes error -result {no figure width_um}

# MAKE VARIABLES

test make-1 {reads a variable that make printed} -body {
    flowrpt::make_var [flowrpt::slurp $cases/flow_vars.log] SLOW_LIB_FILES
} -result /pdk/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

test make-2 {an empty variable fails} -body {
    flowrpt::make_var [flowrpt::slurp $cases/flow_vars.log] FAST_LIB_FILES
} -returnCodes error -result {make prints no single value for FAST_LIB_FILES}

test make-3 {an absent variable fails} -body {
    flowrpt::make_var [flowrpt::slurp $cases/flow_vars.log] LOG_DIR
} -returnCodes error -result {make prints no single value for LOG_DIR}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
