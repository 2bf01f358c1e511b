set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}

# Runs a command with its output in a log; a failure shows the log's end.
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} msg]} {
        set tail [lrange [split [flowrpt::slurp $log] \n] end-30 end]
        fail "[lindex $args 0] failed ($msg); end of $log:\n[join $tail \n]"
    }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
foreach var {FLOW_HOME PDK_ROOT} {
    if {![info exists env($var)] || ![file isdirectory $env($var)]} {
        fail "$var is not set to a folder"
    }
}
set makefile [file join $env(FLOW_HOME) Makefile]
set config [file join $root flow config.mk]
set sdc [file join $root flow seq.sdc]

# A fresh run every time: the flow's folders are emptied first.
set orfs [file join $work orfs]
file delete -force $orfs
file mkdir $orfs
set env(WORK_HOME) $orfs
set env(NUM_CORES) 2
set env(TMPDIR) /tmp
set env(OR_SEED) 1

set make [list make -f $makefile DESIGN_CONFIG=$config]
run_logged [file join $work vars.log] {*}$make \
    print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES
set vars [flowrpt::slurp [file join $work vars.log]]
foreach name {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
    set $name [file normalize [flowrpt::make_var $vars $name]]
}

run_logged [file join $work flow.log] {*}$make finish

foreach file [list 6_final.odb 6_final.spef 6_final.gds] {
    if {![file isfile [file join $RESULTS_DIR $file]]} {
        fail "the flow wrote no $file"
    }
}

set route_log [file join $LOG_DIR 5_2_route.log]
if {[catch {
    set route [flowrpt::route_violations [file join $REPORTS_DIR 5_route_drc.rpt] $route_log]
    set antenna [flowrpt::antenna_violations [file join $REPORTS_DIR drt_antennas.log] $route_log]
} msg]} {
    fail $msg
}

# One OpenSTA run for each corner, with that corner's Liberty alone.
set figures [dict create]
foreach {corner lib} [list slow $SLOW_LIB_FILES fast $FAST_LIB_FILES] {
    if {[llength $lib] != 1} { fail "the $corner corner has [llength $lib] Liberty files" }
    set env(STA_LIB) $lib
    set env(STA_ODB) [file join $RESULTS_DIR 6_final.odb]
    set env(STA_SPEF) [file join $RESULTS_DIR 6_final.spef]
    set env(STA_SDC) $sdc
    set env(STA_OUT) [file join $work sta_$corner.txt]
    run_logged [file join $work sta_$corner.log] \
        openroad -no_init -threads 2 -exit [file join $root flow sta.tcl]
    if {[catch {
        set got [flowrpt::figures [flowrpt::slurp $env(STA_OUT)] \
                     {setup_slack_ns hold_slack_ns antenna_nets}]
    } msg]} {
        fail "$corner: $msg"
    }
    if {[dict get $got antenna_nets] != $antenna} {
        fail "check_antennas on the final layout finds [dict get $got antenna_nets]\
              nets, the flow's report $antenna"
    }
    dict set figures setup_slack_${corner}_ns [dict get $got setup_slack_ns]
    dict set figures hold_slack_${corner}_ns [dict get $got hold_slack_ns]
}

puts "route_violations = $route"
puts "antenna_violations = $antenna"
foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns} {
    puts "$name = [dict get $figures $name]"
}
