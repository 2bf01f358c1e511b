# Writes a mode_change bench's run folder for tests/test_meas.tcl, which calls
# write_mode_change_run into its temporary directory. The CR-RC shape and the
# table writer are those of the ripple run's (tests/cases/ripple_run.tcl).

source [file join [file dirname [file normalize [info script]]] ripple_run.tcl]

# A MODE_CHANGE RUN: changes at 20, 40 and 60 us, 10 fC pulses at 3 and 90 us.
# Run 1: OUT at 0.5 V; after 20 us 0.49 V + 20 mV exp(-x/2 us) (within 2 mV
# after 4.605 us); after 40 us 0.52 V - 10 mV exp(-x/1 us) (1.609 us); after
# 60 us 0.5003 V + 30 mV exp(-x/3 us) (8.124 us); an 80 mV pulse first, 80.4 mV
# after (0.5 % and 0.3 mV moved). Run 2: the same with the first change's
# excursion 60 mV with 2.5 us (within 2 mV of the mean of its last 2 us after
# 8.46 us), the second pulse 79.2 mV (1.0 %) and its baseline 0.4999 V (0.1 mV).
# Without second, the record ends at 80 us.
proc write_mode_change_run {dir {second 1}} {
    file mkdir $dir
    foreach k {1 2} {
        set rows {}
        set end [expr {$second ? 9600 : 8000}]
        for {set i 0} {$i <= $end} {incr i} {
            set t [expr {$i * 10e-9}]
            set x [expr {$t * 1e6}]
            if {$x < 20} {
                set v 0.5
            } elseif {$x < 40} {
                set v [expr {$k == 1 ? 0.49 + 0.020 * exp(-($x - 20) / 2.0) : 0.49 + 0.060 * exp(-($x - 20) / 2.5)}]
            } elseif {$x < 60} {
                set v [expr {0.52 - 0.010 * exp(-($x - 40) / 1.0)}]
            } else {
                set v [expr {($k == 1 ? 0.5003 : 0.4999) + 0.030 * exp(-($x - 60) / 3.0)}]
            }
            set v [expr {$v + [crrc_at $t 3e-6 0.080] + [crrc_at $t 90e-6 [expr {$k == 1 ? 0.0804 : 0.0792}]]}]
            set mark [expr {[mark_at $t 3e-6] + [mark_at $t 90e-6]}]
            lappend rows [format "%.9e %.9e %.9e" $t $v $mark]
        }
        write_case $dir/mode_change_$k.dat "mode changes, run $k" "time v(out) v(mark)" $rows
    }
    set f [open $dir/run.par w]
    puts $f "runs 2\nchanges 3\nchange_1_us 20\nchange_2_us 40\nchange_3_us 60\nfirst_pulse_us 3\nsecond_pulse_us 90\ncharge_fc 10\nidet_1 1e-9\nidet_2 1e-8"
    close $f
}
