# Magic's antenna check of every drawn cell's GDS: tclsh scripts/antenna.tcl

namespace eval antenna {}

proc antenna::die {msg} {
    puts stderr "antenna: error: $msg"
    exit 1
}

# MAGIC'S REPORT
# antennacheck prints a gate over its limit only after "antennacheck debug":
# between "Running antenna checks." and "antennacheck finished." each such
# gate and plane gives "Antenna violation detected at plane P" (or "... at
# plane P contact", for the vias of plane P) followed by its ratio. Without
# debug it only leaves feedback areas, so the Magic script clears the
# feedback before the check and prints their count after it: a violation
# must leave feedback and a clean check none.
# Every line inside the check must be one of these.
set antenna::inside {
    {^Cell: \S+$}
    {^Gate rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)$}
    {^Antenna rect \(-?\d+ -?\d+\) to \(-?\d+ -?\d+\)$}
    {^\d+ gates analyzed\.$}
}
set antenna::number {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}

proc antenna::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc antenna::lines_of {lines re} {
    lsearch -all -inline -regexp $lines $re
}

# Violations of CELL in the log of one Magic run.
proc antenna::count {text cell} {
    variable inside
    variable number
    set lines [lmap l [split $text \n] {string trim $l}]

    set marks [lines_of $lines {^antenna: cell }]
    if {$marks ne [list "antenna: cell $cell"]} {
        error "no single 'antenna: cell $cell' line: the cell was not loaded"
    }
    set start [lsearch -all -exact $lines "Running antenna checks."]
    set end [lsearch -all -exact $lines "antennacheck finished."]
    if {[llength $start] != 1 || [llength $end] != 1 || [lindex $end 0] < [lindex $start 0]} {
        error "no single antennacheck result ([llength $start] starts, [llength $end] ends)"
    }
    set start [lindex $start 0]
    set end [lindex $end 0]

    set count 0
    set expect_ratio 0
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {$expect_ratio} {
            if {![regexp "^Effective antenna ratio ($number) > limit ($number)\$" $line -> ratio limit]} {
                error "no ratio after a violation: $line"
            }
            if {!($ratio > $limit)} {
                error "a violation under its limit: $line"
            }
            set expect_ratio 0
            continue
        }
        if {[regexp {^Antenna violation detected at plane \S+( contact)?$} $line]} {
            incr count
            set expect_ratio 1
            continue
        }
        set known 0
        foreach re $inside {
            if {[regexp $re $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "unreadable line in the antennacheck result: $line"
        }
    }
    if {$expect_ratio} {
        error "no ratio after the last violation"
    }

    set feedback [lines_of [lrange $lines $end end] {^antenna: feedback = }]
    if {[llength $feedback] != 1 || ![regexp {^antenna: feedback = (\d+)$} [lindex $feedback 0] -> areas]} {
        error "no single 'antenna: feedback = N' line after the check"
    }
    if {($count == 0) != ($areas == 0)} {
        error "$count violations printed but $areas feedback areas: was debug on?"
    }
    if {[lsearch -exact [lrange $lines $end end] "antenna: done"] < 0} {
        error "no 'antenna: done' line: the Magic script stopped"
    }
    return $count
}

proc antenna::read_log {path cell} {
    count [slurp $path] $cell
}

# RUNNING MAGIC ON ONE CELL
proc antenna::script {gds cell dir} {
    return [join [list \
        "cd {$dir}" \
        "gds read {$gds}" \
        "if {\[lsearch -exact \[cellname list allcells\] $cell\] < 0} {" \
        "    puts {antenna: no cell $cell in $gds}" \
        "    quit -noprompt" \
        "}" \
        "load $cell" \
        "select top cell" \
        "puts {antenna: cell $cell}" \
        "extract do local" \
        "extract all" \
        "feedback clear" \
        "antennacheck debug" \
        "antennacheck" \
        "puts \"antenna: feedback = \[feedback count\]\"" \
        "puts {antenna: done}" \
        "quit -noprompt"] \n]
}

proc antenna::run_cell {root pdk cell dir} {
    set gds $root/build/layout/$cell.gds
    if {![file readable $gds]} {
        die "make layout left no $gds"
    }
    set cdir $dir/$cell
    file delete -force $cdir
    file mkdir $cdir
    set fh [open $cdir/antenna.tcl w]
    puts $fh [script $gds $cell $cdir]
    close $fh
    set rc $pdk/sky130A/libs.tech/magic/sky130A.magicrc
    set log $cdir/magic.log
    set status [catch {exec magic -dnull -noconsole -rcfile $rc \
        $cdir/antenna.tcl < /dev/null >& $log} err options]
    if {$status} {
        die "$cell: magic failed ([dict get $options -errorcode]); see $log"
    }
    if {[catch {read_log $log $cell} count]} {
        die "$cell: $count; see $log"
    }
    return $count
}

proc antenna::main {argv} {
    if {[llength $argv] > 0} {
        die "usage: tclsh scripts/antenna.tcl"
    }
    set root [pwd]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir $root/build/antenna
    }
    file mkdir $dir
    set dir [file normalize $dir]
    foreach tool {magic make} {
        if {[auto_execok $tool] eq ""} { die "$tool not found" }
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    if {![file readable $pdk/sky130A/libs.tech/magic/sky130A.magicrc]} {
        die "no Magic setup of the kit under $pdk"
    }

    # every drawn cell: layout/NAME.tcl writes build/layout/NAME.gds
    set cells [lsort [lmap f [glob -nocomplain $root/layout/*.tcl] {file rootname [file tail $f]}]]
    if {[llength $cells] == 0} {
        die "no drawn cell in layout/"
    }
    # the layouts, as the Makefile draws them
    set status [catch {exec make layout >& $dir/make_layout.log} err options]
    if {$status} {
        die "make layout failed ([dict get $options -errorcode]); see $dir/make_layout.log"
    }

    set counts [dict create]
    foreach cell $cells {
        dict set counts $cell [run_cell $root $pdk $cell $dir]
    }
    set total 0
    dict for {cell count} $counts {
        puts "violations_$cell = $count"
        incr total $count
    }
    puts "violations = $total"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    antenna::main $::argv
}
