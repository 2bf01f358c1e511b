namespace eval seqbench {}

proc seqbench::die {msg} {
    puts stderr "seq_bench: error: $msg"
    exit 1
}

# COUNTS FROM A BENCH'S OUTPUT
# Each name must appear exactly once as "name = N" with N a whole number, and the
# bench must have printed its closing line.
proc seqbench::read_counts {text names done} {
    set lines [split $text \n]
    if {[lsearch -exact [lmap l $lines {string trim $l}] $done] < 0} {
        error "no '$done' line: the bench did not finish"
    }
    set counts [dict create]
    foreach name $names {
        set found [lsearch -all -regexp $lines "^\\s*$name\\s*="]
        if {[llength $found] == 0} { error "no '$name =' line" }
        if {[llength $found] > 1} { error "[llength $found] '$name =' lines" }
        set line [string trim [lindex $lines [lindex $found 0]]]
        if {![regexp "^$name\\s*=\\s*(\[0-9\]+)\$" $line -> value]} {
            error "unreadable line: $line"
        }
        dict set counts $name [scan $value %d]
    }
    return $counts
}

# RUNNING A TOOL
# A non-zero exit fails; the output goes to a log in the work folder.
proc seqbench::run {log args} {
    set status [catch {exec -ignorestderr {*}$args 2>@1} output options]
    set fh [open $log w]
    puts $fh $output
    close $fh
    if {$status} {
        die "[lindex $args 0] failed ([dict get $options -errorcode]); see $log"
    }
    return $output
}

proc seqbench::main {argv} {
    set root [pwd]
    if {[llength $argv] > 1} { die "usage: tclsh scripts/seq_bench.tcl \[DIR\]" }
    if {[llength $argv] == 1} {
        set dir [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        die "no work folder: give one or set SIGNOFF_DIR"
    }
    file mkdir $dir
    set dir [file normalize $dir]

    foreach tool {iverilog vvp make} {
        if {[auto_execok $tool] eq ""} { die "$tool not found" }
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit $pdk/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    foreach f [list $kit/primitives.v $kit/sky130_fd_sc_hd.v] {
        if {![file readable $f]} { die "cannot read $f" }
    }

    # the synthesised netlist
    run $dir/make_seq.log make seq
    set gates $root/build/seq/seq_syn.v
    if {![file readable $gates]} { die "make seq left no $gates" }

    # COMPILE
    set sv {iverilog -g2012}
    set cells [list $gates $kit/primitives.v $kit/sky130_fd_sc_hd.v]
    set unit {-DFUNCTIONAL -DUNIT_DELAY=#1}
    run $dir/compile_tb_rtl.log {*}$sv -o $dir/tb_rtl.vvp \
        $root/benches/seq_tb.sv $root/model/dogwood_fe.sv $root/rtl/seq.sv
    run $dir/compile_tb_gates.log {*}$sv -DGATES {*}$unit -o $dir/tb_gates.vvp \
        $root/benches/seq_tb.sv $root/model/dogwood_fe.sv {*}$cells
    run $dir/compile_reset_rtl.log {*}$sv -o $dir/reset_rtl.vvp \
        $root/benches/seq_reset_tb.sv $root/rtl/seq.sv
    run $dir/compile_reset_gates.log {*}$sv {*}$unit -o $dir/reset_gates.vvp \
        $root/benches/seq_reset_tb.sv {*}$cells

    # SELF-CHECKING BENCH AROUND THE MODEL
    set failures 0
    foreach netlist {rtl gates} {
        set log $dir/tb_$netlist.log
        set out [run $log vvp -n $dir/tb_$netlist.vvp]
        if {[catch {read_counts $out {checks failures} "seq_tb: done"} counts]} {
            die "$log: $counts"
        }
        if {[dict get $counts checks] < 500} {
            die "$log: only [dict get $counts checks] checks made"
        }
        incr failures [dict get $counts failures]
        puts "bench $netlist: [dict get $counts checks] checks, [dict get $counts failures] failures"
    }

    # RESET TEST, EVERY POWER-UP CASE ON BOTH NETLISTS
    set unknown 0
    foreach netlist {rtl gates} {
        foreach reset {pd rst_n avdd_ok} {
            foreach clock {low high running} {
                set log $dir/reset_${netlist}_${reset}_$clock.log
                set out [run $log vvp -n $dir/reset_$netlist.vvp +reset=$reset +clock=$clock]
                if {[catch {read_counts $out {samples unknown_outputs failures} "seq_reset_tb: done"} counts]} {
                    die "$log: $counts"
                }
                if {[dict get $counts samples] < 200} {
                    die "$log: only [dict get $counts samples] samples taken"
                }
                incr unknown [dict get $counts unknown_outputs]
                incr failures [dict get $counts failures]
                puts "reset $netlist reset=$reset clock=$clock: [dict get $counts samples] samples,\
                    [dict get $counts unknown_outputs] unknown, [dict get $counts failures] failures"
            }
        }
    }

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    seqbench::main $::argv
}
