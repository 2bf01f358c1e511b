# Writes a tp bench's run folder for tests/test_meas.tcl, which calls
# write_tp_run into its temporary directory. The CR-RC shape and the table
# writer are those of the ripple run's (tests/cases/ripple_run.tcl).

source [file join [file dirname [file normalize [info script]]] ripple_run.tcl]

# A TP RUN: run 1, an 80 mV detector pulse at 3 us for 10 fC (8 mV/fC) and TP
# falling 0.25 V at 15 us, an 84 mV pulse (10.5 fC, 336 mV/V); run 2, TP
# falling 1.25 V at 3 us, a 400 mV pulse (50 fC, 320 mV/V); run 3, the same
# step with TPEN low, OUT moving 0.4 mV at 4 us (0.1 % of 400 mV). With sign
# -1 the test pulses are inverted; with runs 2 only runs 1 and 2 are written.
proc tp_step_at {t t0 dv} {
    expr {$t < $t0 ? 1.8 : ($t < $t0 + 10e-9 ? 1.8 - $dv * ($t - $t0) / 10e-9 : 1.8 - $dv)}
}
proc write_tp_run {dir {sign 1} {runs 3}} {
    file mkdir $dir
    set par [list "runs 3" "charge_fc 10" "tpen_1 1" "tpdv_1 0.25" "tpen_2 1" "tpdv_2 1.25" "tpen_3 0" "tpdv_3 1.25"]
    for {set k 1} {$k <= $runs} {incr k} {
        set rows {}
        set end [expr {$k == 1 ? 2400 : 1200}]
        for {set i 0} {$i <= $end} {incr i} {
            set t [expr {$i * 10e-9}]
            switch $k {
                1 {
                    set v [expr {0.5 + [crrc_at $t 3e-6 0.080] + $sign * [crrc_at $t 15e-6 0.084]}]
                    set mark [mark_at $t 3e-6]
                    set tp [tp_step_at $t 15e-6 0.25]
                }
                2 {
                    set v [expr {0.5 + $sign * [crrc_at $t 3e-6 0.400]}]
                    set mark 0.0
                    set tp [tp_step_at $t 3e-6 1.25]
                }
                3 {
                    set v [expr {0.5 + [crrc_at $t 3e-6 0.0004]}]
                    set mark 0.0
                    set tp [tp_step_at $t 3e-6 1.25]
                }
            }
            lappend rows [format "%.9e %.9e %.9e %.9e" $t $v $mark $tp]
        }
        write_case $dir/tp_$k.dat "test-pulse run $k" "time v(out) v(mark) v(tp)" $rows
    }
    set f [open $dir/run.par w]
    puts $f [join $par \n]
    close $f
}
