# Writes a lin bench's run folder for tests/test_meas.tcl, which calls
# write_lin_run into its temporary directory. The CR-RC shape and the table
# writer are those of the ripple run's (tests/cases/ripple_run.tcl).

source [file join [file dirname [file normalize [info script]]] ripple_run.tcl]

# A LIN BENCH RUN: 1 to 50 fC at each leakage of gains (a dict of I_DET in nA
# to mV/fC), each a straight CR-RC pulse at 3 us on a baseline of 0.5 V plus
# 10 mV/nA, CSAOUT 0.8 V under a top of 1.2 V, SHOUT 0.4 V. A run listed in
# skip ({idet_na charge_fc} pairs) is left out.
proc write_lin_run {dir gains {skip {}}} {
    file mkdir $dir
    set par [list "runs 0"]
    set k 0
    dict for {idet_na gain} $gains {
        foreach q {1 2 5 10 20 30 40 50} {
            if {[list $idet_na $q] in $skip} {
                continue
            }
            incr k
            set base [expr {0.5 + 0.010 * $idet_na}]
            set rows {}
            for {set i 0} {$i <= 900} {incr i} {
                set t [expr {$i * 10e-9}]
                lappend rows [format "%.9e %.9e %.9e %.9e %.9e %.9e" $t \
                    [expr {$base + [crrc_at $t 3e-6 [expr {$gain * $q * 1e-3}]]}] \
                    [mark_at $t 3e-6] 0.8 0.4 1.2]
            }
            write_case $dir/lin_$k.dat "$q fC at $idet_na nA, $gain mV/fC" \
                "time v(out) v(mark) v(xdut.csaout) v(xdut.shout) csatop" $rows
            lappend par "idet_$k [expr {$idet_na * 1e-9}]" "charge_$k [expr {$q * 1e-15}]"
        }
    }
    lset par 0 "runs $k"
    set f [open $dir/run.par w]
    puts $f [join $par \n]
    close $f
}
