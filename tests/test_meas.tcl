package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/meas/measure.tcl
set cases $root/tests/cases

proc near {value expected rel} {
    expr {abs($value - $expected) <= $rel * abs($expected)}
}

# TABLES

test table-1 {reads a header and numeric columns} -body {
    set t [meas::read_table $cases/crrc.dat]
    list [llength [meas::column $t time]] [lindex [meas::column $t v(out)] 0]
} -result {801 0.5}

test table-2 {a missing file fails} -body {
    meas::read_table $cases/no_such_file.dat
} -returnCodes error -match glob -result {cannot read*}

test table-3 {a garbled number fails} -body {
    meas::read_table $cases/garbled.dat
} -returnCodes error -match glob -result {*not a number: oops}

test table-4 {a ragged row fails} -body {
    meas::read_table $cases/ragged.dat
} -returnCodes error -match glob -result {*1 fields, header has 2}

test table-5 {a file without a header fails} -body {
    meas::read_table $cases/noheader.dat
} -returnCodes error -match glob -result {*no header line*}

test table-6 {a single row is not a record} -body {
    meas::read_table $cases/short.dat
} -returnCodes error -match glob -result {*fewer than two rows*}

test table-7 {an absent column fails} -body {
    meas::column [meas::read_table $cases/crrc.dat] v(shout)
} -returnCodes error -match glob -result {no column v(shout)*}

# NOISE AND ENC

test enc-1 {white density integrates to its rms} -body {
    set t [meas::read_table $cases/white.dat]
    set rms [meas::rms_from_density [meas::column $t frequency] [meas::column $t onoise_spectrum]]
    near $rms [expr {10e-9 * sqrt(1e6 - 1e3)}] 1e-6
} -result 1

test enc-2 {ENC divides the rms by the gain per electron} -body {
    # 80 mV for 10 fC is 1.2817 uV per electron; 128.17 uV rms is 100 e-
    set per_e [expr {0.080 / (10e-15 / $meas::q_e)}]
    near [meas::enc 128.17e-6 $per_e] 100.0 1e-3
} -result 1

test enc-3 {a zero or negative gain fails} -body {
    meas::enc 1e-4 -1e-6
} -returnCodes error -match glob -result {gain per electron must be positive*}

test enc-4 {a negative density fails} -body {
    meas::rms_from_density {1 2 3} {1e-9 -1e-9 1e-9}
} -returnCodes error -match glob -result {negative noise density*}

test core-1 {extracted core devices by what they connect to} -body {
    set groups [meas::core_groups $cases/core_extracted.spice]
    lmap device {x2 x3 x4 x5 x6 x7 x8 x9 x10} {
        expr {[dict exists $groups $device] ? [dict get $groups $device] : "none"}
    }
} -result {min none m2 m2 m1 m1 none swf_rsw swf_rsw}

test core-2 {a netlist without the core fails} -body {
    meas::core_groups $cases/crrc.dat
} -returnCodes error -match glob -result {*no subcircuit fe_core}

test core-3 {a core with no M1 device fails} -body {
    meas::core_groups $cases/core_no_m1.spice
} -returnCodes error -match glob -result {*no device of fe_core is m1}

test enc-5 {M1 and M2 scaled to full shot noise} -body {
    # detector 100, M1 48 (half of 0.96 x 100), M2 10 e-: scale 2, so M1 and M2
    # add 3 x (48^2 + 10^2) = 7212 e-^2 to 160^2
    list [near [meas::enc_full_shot 160 100 48 10] [expr {sqrt(160.0 ** 2 + 7212)}] 1e-9] \
         [near [meas::enc_full_shot 160 100 96 10] 160 1e-9]
} -result {1 1}

test enc-6 {a zero M1 share fails} -body {
    meas::enc_full_shot 160 100 0 10
} -returnCodes error -result {M1 share must be positive, got 0}

# PULSES

test pulse-1 {CR-RC peak amplitude and peaking time} -body {
    set t [meas::read_table $cases/crrc.dat]
    set ts [meas::column $t time]
    set t0 [meas::edge $ts [meas::column $t v(mark)] rise]
    lassign [meas::pulse_peak $ts [meas::column $t v(out)] $t0 5e-6] amp tp base
    list [near $amp 0.080 1e-3] [near $tp 1.0e-6 0.01] [near $base 0.5 1e-9]
} -result {1 1 1}

test pulse-2 {an inverted pulse gives a negative amplitude} -body {
    set t [meas::read_table $cases/crrc.dat]
    set ts [meas::column $t time]
    set inverted {}
    foreach v [meas::column $t v(out)] {
        lappend inverted [expr {1.0 - $v}]
    }
    set t0 [meas::edge $ts [meas::column $t v(mark)] rise]
    lassign [meas::pulse_peak $ts $inverted $t0 5e-6] amp tp
    list [near $amp -0.080 1e-3] [near $tp 1.0e-6 0.01]
} -result {1 1}

test pulse-3 {the falling edge of the marker is 10 ns after its rising edge} -body {
    set t [meas::read_table $cases/crrc.dat]
    set ts [meas::column $t time]
    set mark [meas::column $t v(mark)]
    set rise [meas::edge $ts $mark rise]
    set fall [meas::edge $ts $mark fall]
    list [near $rise 0.995e-6 1e-3] [near [expr {$fall - $rise}] 10e-9 1e-3]
} -result {1 1}

test pulse-4 {a marker that never moves fails} -body {
    meas::edge {0 1 2} {0 0 0}
} -returnCodes error -result {marker never moves}

test pulse-5 {a control that only wobbles has no edge} -body {
    meas::edge {0 1 2 3} {1.8 1.8 1.7999 1.8} fall
} -returnCodes error -match glob -result {marker swings only*}

test settle-1 {exponential settling time into a 2 mV band} -body {
    set t [meas::read_table $cases/settle.dat]
    set ts [meas::settle_time [meas::column $t time] [meas::column $t v(out)] 0.6 0.002 0]
    near $ts [expr {10e-6 * log(10)}] 0.01
} -result 1

test settle-2 {a record that ends outside the band has not settled} -body {
    set t [meas::read_table $cases/settle.dat]
    meas::settle_time [meas::column $t time] [meas::column $t v(out)] 0.59 0.002 0
} -returnCodes error -match glob -result {not settled*}

test settle-3 {an unsettled record carries its own error code} -body {
    set t [meas::read_table $cases/settle.dat]
    catch {meas::settle_time [meas::column $t time] [meas::column $t v(out)] 0.59 0.002 0} message options
    dict get $options -errorcode
} -result {MEAS UNSETTLED}

test decay-1 {time constant of an exponential decay after its peak} -body {
    set ts {}
    set vs {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 0.1e-6}]
        lappend ts $t
        lappend vs [expr {$t < 5e-6 ? 0.9 : 0.9 + 0.05 * exp(-($t - 5e-6) / 7e-6)}]
    }
    near [meas::decay_time $ts $vs 1e-6 0.9] 7e-6 0.01
} -result 1

test decay-2 {a downward decay is timed the same way} -body {
    set ts {}
    set vs {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 0.1e-6}]
        lappend ts $t
        lappend vs [expr {$t < 5e-6 ? 0.9 : 0.9 - 0.05 * exp(-($t - 5e-6) / 3e-6)}]
    }
    near [meas::decay_time $ts $vs 1e-6 0.9] 3e-6 0.01
} -result 1

test decay-3 {a record that never decays fails} -body {
    meas::decay_time {0 1 2 3} {0.9 1.0 1.0 1.0} 0.5 0.9
} -returnCodes error -match glob -result {no decay*}

test deviation-1 {largest deviation skips the given windows} -body {
    list [meas::max_deviation {0 1 2 3 4} {0 0.5 3 0.2 0} 0 0 4] \
         [meas::max_deviation {0 1 2 3 4} {0 0.5 3 0.2 0} 0 0 4 {{1.5 2.5}}]
} -result {3.0 0.5}

# LINEARITY, SPREAD, WORST

test inl-1 {a straight line has no nonlinearity} -body {
    meas::inl_percent {1 10 20 50} {0.008 0.080 0.160 0.400}
} -result 0.0

test inl-2 {a known bow gives its percent of full scale} -body {
    # y = 8 mV/fC x - 4 mV (x/50)^2 at 0..50 fC: the best line leaves 0.5333 mV at
    # both ends, 0.1347 % of the 396 mV full scale
    set xs {0 10 20 30 40 50}
    set ys {}
    foreach x $xs {
        lappend ys [expr {0.008 * $x - 0.004 * ($x / 50.0) * ($x / 50.0)}]
    }
    near [meas::inl_percent $xs $ys] 0.13468 1e-3
} -result 1

test inl-3 {a falling response is a wrong polarity} -body {
    meas::inl_percent {1 10 50} {-0.008 -0.080 -0.400}
} -returnCodes error -match glob -result {*wrong polarity}

test inl-4 {too few points fail} -body {
    meas::inl_percent {1 50} {0.008 0.4}
} -returnCodes error -match glob -result {INL needs*}

test inl-5 {residuals keep their sign and order: a bow lies below the line at both ends} -body {
    set xs {0 10 20 30 40 50}
    set ys {}
    foreach x $xs {
        lappend ys [expr {0.008 * $x - 0.004 * ($x / 50.0) * ($x / 50.0)}]
    }
    lassign [meas::inl_fit $xs $ys] slope offset residuals
    # best line: slope 7.92 mV/fC, offset +0.533 mV; residual -0.533 mV at both ends
    list [near $slope 0.00792 1e-6] \
         [near [lindex $residuals 0] -0.13468 1e-3] [near [lindex $residuals end] -0.13468 1e-3] \
         [expr {[lindex $residuals 2] > 0 && [lindex $residuals 3] > 0}]
} -result {1 1 1 1}

test spread-1 {spread in both orders} -body {
    list [meas::spread_percent {0.0800 0.0820 0.0790} 0.0800] \
         [meas::spread_percent {0.0790 0.0820 0.0800} 0.0800]
} -match glob -result {3.75* 3.75*}

test worst-1 {worst in both orders} -body {
    list [meas::worst {0.2 0.7}] [meas::worst {0.7 0.2}]
} -result {0.7 0.7}

test worst-2 {an empty list fails} -body {
    meas::worst {}
} -returnCodes error -result {nothing to pick the worst of}

# HEADROOM

test headroom-1 {the least room is taken sample by sample, in both orders} -body {
    # the top sags while the level rises: least room 0.12 at the third sample
    list [meas::least_headroom {1.40 1.38 1.36 1.39} {0.70 1.00 1.24 1.10}] \
         [meas::least_headroom {1.39 1.36 1.38 1.40} {1.10 1.24 1.00 0.70}]
} -match glob -result {0.12* 0.12*}

test headroom-2 {a level over its top gives a negative room, not its size} -body {
    meas::least_headroom {1.30 1.30} {1.00 1.35}
} -match glob -result {-0.05*}

test headroom-3 {unequal columns fail} -body {
    meas::least_headroom {1.3 1.3} {1.0}
} -returnCodes error -result {2 tops against 1 levels}

test headroom-4 {no samples fail} -body {
    meas::least_headroom {} {}
} -returnCodes error -result {no samples for a headroom}

# LOOP GAIN

# Probe data of a loop broken between an inverting amplifier (gain A(s), output
# impedance zo) and its load zl: the true loop gain is A zl / (zl + zo).
proc probe_data {a zo zl} {
    set one {1 0}
    set ratio [meas::cdiv $zo $zl]
    set vy1 [meas::cdiv $one [meas::cadd $one $a $ratio]]
    set v1 [meas::cadd $vy1 {-1 0}]
    set i1 [meas::cdiv $vy1 $zl]
    set vy2 [meas::cdiv $one [meas::cadd [meas::cdiv [meas::cadd $one $a] $zo] [meas::cdiv $one $zl]]]
    set i2 [meas::cdiv $vy2 $zl]
    list $v1 $i1 $vy2 $i2
}

proc two_pole {a0 f1 f2 f} {
    set pole1 [list 1 [expr {$f / $f1}]]
    set pole2 [list 1 [expr {$f / $f2}]]
    meas::cdiv [list $a0 0] [meas::cmul $pole1 $pole2]
}

test tian-1 {the probe formula returns the true loop gain} -body {
    set a {37 5}
    set zo {2 1}
    set zl {5 -2}
    lassign [probe_data $a $zo $zl] v1 i1 v2 i2
    set t [meas::tian_loop_gain $v1 $i1 $v2 $i2]
    set expected [meas::cdiv [meas::cmul $a $zl] [meas::cadd $zl $zo]]
    list [near [lindex $t 0] [lindex $expected 0] 1e-9] [near [lindex $t 1] [lindex $expected 1] 1e-9]
} -result {1 1}

test tian-2 {phase margin of a two-pole loop} -body {
    # A0 1000, poles 1 kHz and 1 MHz, zo 1 kohm, zl 9 kohm: T0 900.
    # |T| = 1 where (1 + (f/1k)^2)(1 + (f/1M)^2) = 900^2: f = 727.7 kHz,
    # phase -atan(727.7) - atan(0.7277) = -89.92 - 36.04, so 54.03 degrees.
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 120} {incr i} {
        set f [expr {10.0 * pow(10, $i / 20.0)}]
        lassign [probe_data [two_pole 1000 1e3 1e6 $f] {1000 0} {9000 0}] v1 i1 v2 i2
        lappend freqs $f
        lappend gains [meas::tian_loop_gain $v1 $i1 $v2 $i2]
    }
    lassign [meas::phase_margin $freqs $gains] fc pm
    list [near $fc 727.7e3 0.01] [near $pm 54.03 0.01]
} -result {1 1}

test tian-3 {positive feedback is refused} -body {
    set freqs {1e3 1e4 1e5 1e6}
    set gains {}
    foreach f $freqs {
        lappend gains [meas::cscale -1 [two_pole 1000 1e3 1e6 $f]]
    }
    meas::phase_margin $freqs $gains
} -returnCodes error -match glob -result {*not negative feedback*}

test tian-4 {a loop that never reaches unity gain fails} -body {
    meas::phase_margin {1e3 1e4} {{100 0} {50 -10}}
} -returnCodes error -result {loop gain never falls through 1}

# BENCH FIGURES

proc run_post {bench dir} {
    global root
    exec tclsh $root/meas/post.tcl $bench $dir 2>@1
}

# the "name = value" lines a post printed, as a dict
proc figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    return $figures
}

# A run folder as the pulse deck leaves it: its parameters and the CR-RC table.
set run_dir [file join [::tcltest::temporaryDirectory] run_pulse_[pid]]
file mkdir $run_dir
file copy -force $cases/run_pulse/run.par $cases/crrc.dat $run_dir
file rename -force $run_dir/crrc.dat $run_dir/pulse.dat
file copy -force $run_dir/pulse.dat $run_dir/pulse_ref.dat

test post-1 {pulse figures of a known CR-RC run} -body {
    set figures [figures_of [run_post pulse $run_dir]]
    list [near [dict get $figures tpeak_us] 1.0 0.01] \
         [near [dict get $figures gain_mv_fc] 8.0 1e-3] \
         [near [dict get $figures baseline_mv] 500 1e-6]
} -result {1 1 1}

# The mode's pulse against the 1 us mode's, in both orders.
proc pulse_pair {mode reference} {
    global cases
    set dir [file join [::tcltest::temporaryDirectory] run_pair_[pid]]
    file delete -force $dir
    file mkdir $dir
    file copy -force $cases/run_pulse/run.par $dir
    file copy -force $cases/$mode $dir/pulse.dat
    if {$reference ne ""} {
        file copy -force $cases/$reference $dir/pulse_ref.dat
    }
    return $dir
}

test post-13 {a mode twice as slow and twice the gain of the 1 us mode} -body {
    set figures [figures_of [run_post pulse [pulse_pair crrc.dat crrc_half.dat]]]
    list [near [dict get $figures tpeak_ratio] 2.0 0.01] [near [dict get $figures gain_ratio] 2.0 1e-3] \
         [near [dict get $figures tpeak_us] 1.0 0.01]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_pair_[pid]]} -result {1 1 1}

test post-14 {the other way round, the ratios are a half} -body {
    set figures [figures_of [run_post pulse [pulse_pair crrc_half.dat crrc.dat]]]
    list [near [dict get $figures tpeak_ratio] 0.5 0.01] [near [dict get $figures gain_ratio] 0.5 1e-3]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_pair_[pid]]} -result {1 1}

test post-15 {a pulse run without the 1 us mode's pulse fails} -body {
    run_post pulse [pulse_pair crrc.dat ""]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_pair_[pid]]} -returnCodes error -match glob -result {*cannot read*pulse_ref.dat*}

# Lin run folders as the lin deck leaves them (tests/cases/lin_run.tcl).
source $cases/lin_run.tcl
proc lin_case {gains {skip {}}} {
    set dir [file join [::tcltest::temporaryDirectory] run_lin_[pid]]
    file delete -force $dir
    write_lin_run $dir $gains $skip
    return $dir
}

test post-16 {the gain shift of 10 fC from 0.1 to 10 nA, against 1 nA's gain} -body {
    # 8.2 - 7.8 = 0.4 of 8.0: 5 %; straight lines have no nonlinearity; OUT's top
    # is 50 fC at 10 nA, 0.6 V + 0.39 V (0.1 nA's 50 fC reaches 0.911 V)
    set figures [figures_of [run_post lin [lin_case {0.1 8.2 1 8.0 10 7.8}]]]
    list [near [dict get $figures gain_shift_pct] 5.0 1e-3] [expr {[dict get $figures inl_pct] < 1e-3}] \
         [near [dict get $figures out_max_v] 0.99 1e-3]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_lin_[pid]]} -result {1 1 1}

test post-17 {the shift in the other order, against a different 1 nA gain} -body {
    # 8.2 - 7.8 = 0.4 of 7.8: 5.128 %
    set figures [figures_of [run_post lin [lin_case {0.1 8.0 1 7.8 10 8.2}]]]
    near [dict get $figures gain_shift_pct] 5.128 1e-3
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_lin_[pid]]} -result 1

test post-18 {a lin run without 10 fC at 1 nA fails} -body {
    run_post lin [lin_case {0.1 8.2 1 8.0 10 7.8} {{1 10}}]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_lin_[pid]]} \
  -returnCodes error -match glob -result {*no 10 fC run at 1 nA*}

test post-24 {a lin run of one leakage (a crossing's row): its INL and top, and no gain shift} -body {
    # 10 nA alone at 8.0 mV/fC: OUT's top is 0.6 V + 0.4 V
    set figures [figures_of [run_post lin [lin_case {10 8.0}]]]
    list [dict exists $figures gain_shift_pct] [expr {[dict get $figures inl_pct_10n] < 1e-3}] \
         [near [dict get $figures out_max_v] 1.0 1e-3]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_lin_[pid]]} -result {0 1 1}

# Mode-change run folders as the mode_change deck leaves them.
source $cases/mode_change_run.tcl
proc mode_change_case {second} {
    set dir [file join [::tcltest::temporaryDirectory] run_mode_[pid]]
    file delete -force $dir
    write_mode_change_run $dir $second
    return $dir
}

test post-19 {after a mode change, settling to the new mode's baseline; the restored pulse against the first} -body {
    set figures [figures_of [run_post mode_change [mode_change_case 1]]]
    # the worst settling is the later run's, the worst gain the later run's, the
    # worst baseline the earlier run's
    list [near [dict get $figures settle_us_1n] 8.124 0.01] [near [dict get $figures settle_us_10n] 8.46 0.01] \
         [near [dict get $figures settle_us] 8.46 0.01] [near [dict get $figures restore_gain_err_pct] 1.0 0.02] \
         [near [dict get $figures restore_baseline_mv] 0.3 0.02]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_mode_[pid]]} -result {1 1 1 1 1}

test post-20 {a record that ends before the second pulse fails} -body {
    run_post mode_change [mode_change_case 0]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_mode_[pid]]} \
  -returnCodes error -match glob -result {*}

# Test-pulse run folders as the tp deck leaves them.
source $cases/tp_run.tcl
proc tp_case {args} {
    set dir [file join [::tcltest::temporaryDirectory] run_tp_[pid]]
    file delete -force $dir
    write_tp_run $dir {*}$args
    return $dir
}

test post-21 {test charge through the detector's gain, OUT per volt of TP, and TPEN low} -body {
    set figures [figures_of [run_post tp [tp_case]]]
    list [near [dict get $figures q_0p25v_fc] 10.5 1e-3] [near [dict get $figures q_1p25v_fc] 50.0 1e-3] \
         [near [dict get $figures gain_0p25v_mv_v] 336 1e-3] [near [dict get $figures gain_1p25v_mv_v] 320 1e-3] \
         [near [dict get $figures off_1p25v_pct] 0.1 0.01]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_tp_[pid]]} -result {1 1 1 1 1}

test post-22 {an inverted test pulse fails} -body {
    run_post tp [tp_case -1]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_tp_[pid]]} \
  -returnCodes error -match glob -result {*not positive*wrong polarity*}

test post-23 {a tp run without its TPEN-low record fails} -body {
    run_post tp [tp_case 1 2]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] run_tp_[pid]]} \
  -returnCodes error -match glob -result {*cannot read*tp_3.dat*}

test post-2 {a run folder without its parameters fails} -body {
    run_post pulse $cases
} -returnCodes error -match glob -result {*cannot read*run.par*}

test post-3 {an unknown bench fails} -body {
    run_post nosuch $run_dir
} -returnCodes error -match glob -result {*no bench nosuch*}

file delete -force $run_dir

# Ripple run folders as the ripple deck leaves them (tests/cases/ripple_run.tcl).
source $cases/ripple_run.tcl
set ripple_dir [file join [::tcltest::temporaryDirectory] run_ripple_[pid]]
set dead_dir [file join [::tcltest::temporaryDirectory] run_ripple_dead_[pid]]
write_ripple_run $ripple_dir 0
write_ripple_run $dead_dir 1

test post-4 {ripple is taken from the quiet baseline, and the gain under ripple} -body {
    set figures [figures_of [run_post ripple $ripple_dir]]
    list [near [dict get $figures out_ripple_uv] 400 0.01] \
         [near [dict get $figures ripple_e] 312.1 0.01] \
         [near [dict get $figures csaout_ripple_uv] 200 0.01] \
         [near [dict get $figures ripple_gain_err_pct] 1.0 0.02]
} -result {1 1 1 1}

test post-5 {a dead OUT fails the ripple bench} -body {
    run_post ripple $dead_dir
} -returnCodes error -match glob -result {*post ripple: no interior extremum*}

file delete -force $ripple_dir $dead_dir

# Start-up run folders (tests/cases/startup_run.tcl).
source $cases/startup_run.tcl
set rest_dir [file join [::tcltest::temporaryDirectory] run_rest_[pid]]
set slow_dir [file join [::tcltest::temporaryDirectory] run_rest_slow_[pid]]
set late_dir [file join [::tcltest::temporaryDirectory] run_late_[pid]]
set nopar_dir [file join [::tcltest::temporaryDirectory] run_late_nopar_[pid]]
write_startup_run $rest_dir rest
write_startup_run $slow_dir rest 60e-6
write_startup_run $late_dir late
write_startup_run $nopar_dir late
set stuck_dir [file join [::tcltest::temporaryDirectory] run_stuck_[pid]]
set short_dir [file join [::tcltest::temporaryDirectory] run_short_[pid]]
write_startup_run $stuck_dir stuck
write_startup_run $short_dir rest 30e-6 200
set f [open $nopar_dir/run.par w]; puts $f "tolerance_mv 2"; close $f

test post-6 {start-up settles from the release, the reference checked at it} -body {
    set figures [figures_of [run_post startup $rest_dir]]
    # 0.5 * exp(-169 / 30) of 1 uA at the release, against its end value
    set err [expr {0.5 * exp(-168.75 / 30.0) / (1.0 - 0.5 * exp(-299.0 / 30.0)) * 100}]
    list [near [dict get $figures settle_us] 32.0 0.001] \
         [near [dict get $figures ready_us] 59.75 0.001] \
         [near [dict get $figures reference_err_pct] $err 0.05]
} -result {1 1 1}

test post-7 {a reference still 3 % off at the release fails the bench} -body {
    run_post startup $slow_dir
} -returnCodes error -match glob -result {*the reference is * off its end value at the release*}

test post-8 {AVDD late: settling and the flag from the ramp's end} -body {
    set figures [figures_of [run_post startup $late_dir]]
    list [near [dict get $figures settle_us] 32.0 0.001] \
         [near [dict get $figures flag_us] 8.25 0.001]
} -result {1 1}

test post-10 {OUT unsettled at the record's end gives the record's length past the release} -body {
    set figures [figures_of [run_post startup $stuck_dir]]
    near [dict get $figures settle_us] 130.0 0.001
} -result 1

test post-11 {a record shorter than covers_us past the release fails} -body {
    run_post startup $short_dir
} -returnCodes error -match glob -result {*less than covers_us 200*}

test post-12 {a bench whose clock stops after the hold prints no READY time} -body {
    set f [open $late_dir/run.par a]; puts $f "ready_judged 0"; close $f
    set figures [figures_of [run_post startup $late_dir]]
    list [dict exists $figures ready_us] [near [dict get $figures settle_us] 32.0 0.001]
} -result {0 1}

test post-9 {a start-up run with no start time fails} -body {
    run_post startup $nopar_dir
} -returnCodes error -match glob -result {*run.par has no from_us*}

file delete -force $rest_dir $slow_dir $late_dir $nopar_dir $stuck_dir $short_dir

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
