package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/model_lib.tcl
set cases $root/tests/cases
set tmp [file join [::tcltest::temporaryDirectory] test_model_[pid]]
file mkdir $tmp

proc near {value expected rel} {
    expr {abs($value - $expected) <= $rel * abs($expected)}
}

# A copy of a table with v(out) turned about its baseline: the same pulse,
# negative.
proc inverted {path out} {
    set t [meas::read_table $path]
    set f [open $out w]
    puts $f "time v(out) v(mark)"
    foreach ts [meas::column $t time] v [meas::column $t v(out)] m [meas::column $t v(mark)] {
        puts $f "$ts [expr {1.0 - $v}] $m"
    }
    close $f
}

# A response k0 / (1 + c1 s + ... ) at log-spaced frequencies, as three lists.
proc response {k0 coeffs} {
    set pi [expr {acos(-1)}]
    set fs {}; set rs {}; set is {}
    for {set i 0} {$i <= 50} {incr i} {
        set f [expr {1e4 * pow(10, $i / 20.0)}]
        set w [expr {2 * $pi * $f}]
        set den {1.0 0.0}
        set p {1.0 0.0}
        foreach c $coeffs {
            set p [meas::cmul $p [list 0.0 $w]]
            set den [meas::cadd $den [meas::cscale $c $p]]
        }
        lassign [meas::cdiv [list $k0 0.0] $den] r im
        lappend fs $f; lappend rs $r; lappend is $im
    }
    return [list $fs $rs $is]
}

# PEAK AND AGREEMENT

test peak-1 {a known CR-RC pulse: 80 mV, 1 us, on 0.5 V} -body {
    lassign [model::pulse_figures $cases/crrc.dat] peak tpeak base
    list [near $peak 0.080 1e-3] [near $tpeak 1e-6 0.01] [near $base 0.5 1e-6]
} -result {1 1 1}

test peak-2 {the same pulse turned negative reads negative} -body {
    inverted $cases/crrc.dat $tmp/neg.dat
    lassign [model::pulse_figures $tmp/neg.dat] peak
    near $peak -0.080 1e-3
} -result 1

test peak-3 {a missing table fails} -body {
    model::pulse_figures $cases/no_such_file.dat
} -returnCodes error -match glob -result {cannot read*}

test peak-4 {a garbled table fails} -body {
    model::pulse_figures $cases/garbled.dat
} -returnCodes error -match glob -result {*not a number*}

test err-1 {3 % high} -body {
    near [model::peak_err_pct 0.0773 0.0750] 3.0666667 1e-6
} -result 1

test err-2 {3 % low reads the same size} -body {
    near [model::peak_err_pct 0.0727 0.0750] 3.0666667 1e-6
} -result 1

test err-3 {the transistors are the reference: swapped arguments differ} -body {
    set a [model::peak_err_pct 0.0773 0.0750]
    set b [model::peak_err_pct 0.0750 0.0773]
    list [near $b 2.9754204 1e-6] [expr {$a > $b}]
} -result {1 1}

test err-4 {a factor of 2 is 100 %} -body {
    model::peak_err_pct 0.150 0.075
} -result 100.0

test err-5 {a negative model peak fails} -body {
    model::peak_err_pct -0.075 0.075
} -returnCodes error -match glob -result {model peak must be positive*}

test err-6 {a zero transistor peak fails} -body {
    model::peak_err_pct 0.075 0.0
} -returnCodes error -match glob -result {transistor peak must be positive*}

test err-7 {a missing value fails} -body {
    model::peak_err_pct "" 0.075
} -returnCodes error -match glob -result {not a number*}

test err-8 {a NaN from a diverged model fails} -body {
    model::peak_err_pct -nan 0.075
} -returnCodes error -match glob -result {not a number*}

# FITS

test fit-1 {second order recovered} -body {
    lassign [response 24.0 {45e-9 7e-16}] fs rs is
    lassign [model::fit_lowpass $fs $rs $is 2] k a1 a2
    list [near $k 24.0 1e-9] [near $a1 45e-9 1e-9] [near $a2 7e-16 1e-9]
} -result {1 1 1}

test fit-2 {third order recovered, the slow pole split off} -body {
    # (1 + 1 us s)(1 + 25 ns s + 7e-16 s^2)
    lassign [response 168e3 [list [expr {1e-6 + 25e-9}] [expr {7e-16 + 1e-6 * 25e-9}] [expr {1e-6 * 7e-16}]]] fs rs is
    set fit [model::fit_lowpass $fs $rs $is 3]
    lassign [model::split_cubic {*}[lrange $fit 1 end]] tau a1 a2
    list [near [lindex $fit 0] 168e3 1e-9] [near $tau 1e-6 1e-9] [near $a1 25e-9 1e-6] [near $a2 7e-16 1e-6]
} -result {1 1 1 1}

test fit-3 {a first-order fit of a single pole, and its error is nil} -body {
    lassign [response 1.0 {1e-6}] fs rs is
    set fit [model::fit_lowpass $fs $rs $is 1]
    list [near [lindex $fit 1] 1e-6 1e-9] [expr {[model::fit_error $fs $rs $is $fit] < 1e-9}]
} -result {1 1}

test fit-4 {the fit's worst error is found wherever it lies} -body {
    lassign [response 1.0 {1e-6}] fs rs is
    # 2 % off at the first point, 5 % at the last
    lset rs 0 [expr {[lindex $rs 0] * 1.02}]; lset is 0 [expr {[lindex $is 0] * 1.02}]
    lset rs end [expr {[lindex $rs end] * 1.05}]; lset is end [expr {[lindex $is end] * 1.05}]
    set e1 [model::fit_error $fs $rs $is {1.0 1e-6}]
    set e2 [model::fit_error [lreverse $fs] [lreverse $rs] [lreverse $is] {1.0 1e-6}]
    list [near $e1 [expr {1 - 1/1.05}] 1e-6] [near $e2 $e1 1e-12]
} -result {1 1}

test fit-5 {too few points fail} -body {
    model::fit_lowpass {1e4 2e4} {1 1} {0 0} 2
} -returnCodes error -match glob -result {fit needs*}

test fit-6 {a zero response fails} -body {
    model::fit_lowpass {1e4 2e4 3e4 4e4} {1 0 1 1} {0 0 0 0} 2
} -returnCodes error -match glob -result {response is zero*}

test poles-1 {two poles, larger first, whichever way they were made} -body {
    lassign [model::two_poles [expr {100e-9 + 30e-9}] [expr {100e-9 * 30e-9}]] a b
    list [near $a 100e-9 1e-9] [near $b 30e-9 1e-9]
} -result {1 1}

test poles-2 {complex poles are not two poles} -body {
    model::two_poles 20e-9 7e-16
} -returnCodes error -match glob -result {no two real poles*}

# A response k0 (1 + b1 s + ...) / (1 + c1 s + ...) at log-spaced frequencies,
# 10 kHz to 3.2 MHz, as three lists.
proc rational {k0 bs cs} {
    set fs {}; set rs {}; set is {}
    for {set i 0} {$i <= 50} {incr i} {
        set f [expr {1e4 * pow(10, $i / 20.0)}]
        lassign [model::rational_at [list $k0 $bs $cs] $f] r im
        lappend fs $f; lappend rs $r; lappend is $im
    }
    return [list $fs $rs $is]
}

# The coefficients of (1 + t1 s)(1 + t2 s)(1 + a1 s + a2 s^2).
proc quartic {t1 t2 a1 a2} {
    set p1 [expr {$t1 + $t2}]
    set p2 [expr {$t1 * $t2}]
    return [list [expr {$p1 + $a1}] [expr {$p2 + $p1 * $a1 + $a2}] [expr {$p2 * $a1 + $p1 * $a2}] [expr {$p2 * $a2}]]
}

test rat-1 {the 2 us shaper's form recovered: R (1 + tz s) / ((1 + tau s)(1 + tx s)(1 + a1 s + a2 s^2))} -body {
    lassign [rational 168e3 {263e-9} [quartic 2.58e-6 98e-9 12e-9 3.9e-16]] fs rs is
    lassign [model::fit_rational $fs $rs $is 1 4] k bs cs
    lassign [model::split_quartic {*}$cs] tau tx a1 a2
    list [near $k 168e3 1e-6] [near [lindex $bs 0] 263e-9 1e-4] [near $tau 2.58e-6 1e-5] \
        [near $tx 98e-9 1e-4] [near $a1 12e-9 1e-3] [near $a2 3.9e-16 1e-3]
} -result {1 1 1 1 1 1}

test rat-2 {a zero in the right half-plane keeps its sign; the poles come out slowest first, whichever was written first} -body {
    lassign [rational 4.25 {-9e-9} [quartic 98e-9 1.6e-6 25e-9 1e-16]] fs rs is
    lassign [model::fit_rational $fs $rs $is 1 4] k bs cs
    lassign [model::split_quartic {*}$cs] tau tx
    list [near [lindex $bs 0] -9e-9 1e-3] [near $tau 1.6e-6 1e-5] [near $tx 98e-9 1e-4]
} -result {1 1 1}

test rat-3 {no zeros: the same fit as the all-pole one} -body {
    lassign [response 24.0 {45e-9 7e-16}] fs rs is
    lassign [model::fit_rational $fs $rs $is 0 2] k bs cs
    list [near $k 24.0 1e-9] $bs [near [lindex $cs 0] 45e-9 1e-8] [near [lindex $cs 1] 7e-16 1e-8]
} -result {1 {} 1 1}

test rat-4 {a negative gain stays negative} -body {
    lassign [rational -2.0 {} {1e-6}] fs rs is
    near [lindex [model::fit_rational $fs $rs $is 0 1] 0] -2.0 1e-9
} -result 1

test rat-5 {the worst error is found wherever it lies, in either order} -body {
    set fit [list 1.0 {1e-7} {1e-6 1e-14}]
    lassign [rational {*}$fit] fs rs is
    lset rs 0 [expr {[lindex $rs 0] * 1.02}]; lset is 0 [expr {[lindex $is 0] * 1.02}]
    lset rs end [expr {[lindex $rs end] * 1.05}]; lset is end [expr {[lindex $is end] * 1.05}]
    set e1 [model::rational_error $fs $rs $is $fit]
    set e2 [model::rational_error [lreverse $fs] [lreverse $rs] [lreverse $is] $fit]
    list [near $e1 [expr {1 - 1/1.05}] 1e-6] [near $e2 $e1 1e-12]
} -result {1 1}

test rat-6 {a garbled point, too few points, a zero response or an order out of range fail} -body {
    lassign [rational 1.0 {} {1e-6}] fs rs is
    set a [catch {model::fit_rational $fs [lreplace $rs 3 3 oops] $is 0 1} m1]
    set b [catch {model::fit_rational {1e4 2e4} {1 1} {0 0} 1 2} m2]
    set c [catch {model::fit_rational $fs [lreplace $rs 3 3 0] [lreplace $is 3 3 0] 0 1} m3]
    set d [catch {model::fit_rational $fs $rs $is 0 5} m4]
    list $a [string match {not a number*} $m1] $b [string match {fit needs*} $m2] \
        $c [string match {response is zero*} $m3] $d [string match {*1 to 4 poles} $m4]
} -result {1 1 1 1 1 1 1 1}

test slow-1 {the slowest pole divided out: (1 + 1 us s)(1 + 0.1 us s)} -body {
    lassign [model::slowest_pole [list [expr {1e-6 + 1e-7}] [expr {1e-6 * 1e-7}]]] tau rest
    list [near $tau 1e-6 1e-9] [near [lindex $rest 0] 1e-7 1e-6]
} -result {1 1}

test slow-2 {no real positive time constant, a garbled coefficient or a polynomial too short fail} -body {
    set a [catch {model::slowest_pole {-1e-6 1e-13}} m1]
    set b [catch {model::slowest_pole {1e-6 oops}} m2]
    set c [catch {model::slowest_pole {1e-6}} m3]
    list $a [string match {no positive real*} $m1] $b [string match {not a number*} $m2] $c
} -result {1 1 1 1 1}

test shfit-1 {the shaper with the branch: its zero and pole; without it: none} -body {
    lassign [rational 168e3 {263e-9} [quartic 2.58e-6 98e-9 12e-9 3.9e-16]] fs rs is
    set with [model::fit_shaper $fs $rs $is 1]
    lassign [rational 47.4e3 {} [list [expr {0.27e-6 + 11e-9}] [expr {4e-16 + 0.27e-6 * 11e-9}] [expr {0.27e-6 * 4e-16}]]] fs rs is
    set without [model::fit_shaper $fs $rs $is 0]
    list [near [dict get $with sh_tz] 263e-9 1e-4] [near [dict get $with sh_tx] 98e-9 1e-4] \
        [near [dict get $with sh_tau] 2.58e-6 1e-5] [expr {[dict get $with err] < 1e-6}] \
        [near [dict get $without sh_r] 47.4e3 1e-6] [near [dict get $without sh_tau] 0.27e-6 1e-6] \
        [dict get $without sh_tz] [dict get $without sh_tx]
} -result {1 1 1 1 1 1 0.0 0.0}

test shfit-2 {a zero faster than the branch's pole is no branch} -body {
    lassign [rational 168e3 {50e-9} [quartic 2.58e-6 98e-9 12e-9 3.9e-16]] fs rs is
    model::fit_shaper $fs $rs $is 1
} -returnCodes error -match glob -result {shaper: the branch's zero*}

test intfit-1 {the integrator: tau3, the output pole and the rise, real or complex} -body {
    lassign [response 4.24 [list [expr {0.68e-6 + 98e-9 + 30e-9}] [expr {0.68e-6 * 98e-9 + (0.68e-6 + 98e-9) * 30e-9}] [expr {0.68e-6 * 98e-9 * 30e-9}]]] fs rs is
    set real [model::fit_integ $fs $rs $is]
    # (1 + 1.6 us s)(1 + 40 ns s + 1e-15 s^2): a complex pair after tau3
    lassign [response 4.25 [list [expr {1.6e-6 + 40e-9}] [expr {1e-15 + 1.6e-6 * 40e-9}] [expr {1.6e-6 * 1e-15}]]] fs rs is
    set pair [model::fit_integ $fs $rs $is]
    list [near [dict get $real int_a] 4.24 1e-6] [near [dict get $real int_tau] 0.68e-6 1e-6] \
        [near [dict get $real int_tauo] 98e-9 1e-5] [near [dict get $real int_a1] 30e-9 1e-5] [dict get $real int_a2] \
        [near [dict get $pair int_tau] 1.6e-6 1e-6] [dict get $pair int_tauo] [near [dict get $pair int_a2] 1e-15 1e-4]
} -result {1 1 1 1 0.0 1 0.0 1}

test band-1 {the band keeps its ends} -body {
    lassign [model::band {1e3 1e4 1e5 1e6 1e7} {1 2 3 4 5} {0 0 0 0 0} 1e4 1e6] fs rs
    list $fs $rs
} -result {{1e4 1e5 1e6} {2 3 4}}

# M1'S LAW

test ekv-1 {an EKV law recovered from its own points} -body {
    set law [dict create ekv_is 7e-9 ekv_vt 0.95 ekv_n 1.6 vgg 0.0 v_in 0.0 u_t 0.025852]
    set vs {}; set is {}
    for {set v 0.70} {$v <= 1.40} {set v [expr {$v + 0.02}]} {
        lappend vs $v
        lappend is [model::ekv_current $law $v]
    }
    lassign [model::fit_ekv $vs $is 0.025852] i_s v_t n worst
    list [near $i_s 7e-9 1e-3] [near $v_t 0.95 1e-4] [near $n 1.6 1e-4] [expr {$worst < 1e-4}]
} -result {1 1 1 1}

test ekv-2 {the level for a current gives that current back} -body {
    set law [dict create ekv_is 7e-9 ekv_vt 0.95 ekv_n 1.6 vgg 0.0 v_in 0.55 u_t 0.025852]
    set v [model::ekv_level $law 1e-9]
    list [near [model::ekv_current $law $v] 1e-9 1e-9] [expr {$v > 0.55}]
} -result {1 1}

test ekv-3 {the conductance is the current's slope} -body {
    set law [dict create ekv_is 7e-9 ekv_vt 0.95 ekv_n 1.6 vgg 0.0 v_in 0.55 u_t 0.025852]
    set v 0.9
    set numeric [expr {([model::ekv_current $law [expr {$v + 1e-6}]] - [model::ekv_current $law [expr {$v - 1e-6}]]) / 2e-6}]
    near [model::ekv_conductance $law $v] $numeric 1e-5
} -result 1

test ekv-4 {a negative current fails the fit} -body {
    model::fit_ekv {0.8 0.9 1.0 1.1} {1e-10 -1e-9 1e-8 1e-7} 0.025852
} -returnCodes error -match glob -result {*positive currents*}

test ekv-5 {a law with a key missing fails} -body {
    model::ekv_current [dict create ekv_is 7e-9 ekv_vt 0.95] 0.9
} -returnCodes error -match glob -result {M1's law has no ekv_n}

# PARAMETERS AND ECHOED LINES

test par-1 {parameters written are read back} -body {
    model::write_params $tmp/p.par [dict create c_f 3.13e-13 n_c 23.97]
    model::read_params $tmp/p.par
} -result {c_f 3.13e-13 n_c 23.97}

test par-2 {a parameter that is no number is not written} -body {
    model::write_params $tmp/q.par [dict create c_f nan]
} -returnCodes error -match glob -result {parameter c_f is not a number*}

test par-3 {a garbled parameter file fails} -body {
    set f [open $tmp/g.par w]; puts $f "c_f 3e-13\nn_c oops"; close $f
    model::read_params $tmp/g.par
} -returnCodes error -match glob -result {*bad line: n_c oops}

test echo-1 {echoed lines become dicts} -body {
    set d [lindex [model::echoed "x\nlevel_op 1e-9 out 0.55 in 0.53\n" level_op 1] 0]
    list [dict get $d key] [dict get $d out] [dict get $d in]
} -result {{level_op 1e-9} 0.55 0.53}

test echo-2 {a missing line fails} -body {
    model::echoed "nothing here" level_op 1
} -returnCodes error -match glob -result {no line 'level_op ...'*}

test echo-3 {a garbled value fails} -body {
    model::echoed "level_op 1e-9 out oops" level_op 1
} -returnCodes error -match glob -result {not a number for out*}

# DECKS AND THE MODEL

test setp-1 {a deck's own .param takes the value in place; a name it does not set is left over} -body {
    model::set_params [list "title" ".param idet=1n q=10f tsel=1" "R1 a 0 {tsel}" ".PARAM Tsel = 3"] {tsel 2 nidet 5}
} -result {{title {.param idet=1n q=10f tsel=2} {R1 a 0 {tsel}} {.PARAM tsel=2}} {nidet 5}}

test setp-2 {a name that only ends like a deck's parameter is not it} -body {
    model::set_params [list "title" ".param xtsel=1 tsel2=4"] {tsel 2}
} -result {{title {.param xtsel=1 tsel2=4}} {tsel 2}}

test setp-3 {a garbled parameter name fails} -body {
    model::set_params [list "title" ".param a=1"] {{a b} 2}
} -returnCodes error -match glob -result {not a parameter name*}

test deck-2 {ngspice runs the deck with the value given, the deck's own or not} -body {
    set f [open $tmp/par.sp w]
    puts $f "par deck\n.param r=1k\nV1 a 0 1\nR1 a 0 {r}\nR2 a 0 {r2}\n.control\nop\nlet i = -i(V1)\necho \"cur \$&i\"\n.endc\n.end"
    close $f
    set log [model::run_deck $tmp par $tmp/par.sp /dev/null /dev/null {r 2k r2 2k}]
    regexp {cur (\S+)} $log -> i
    near $i 1e-3 1e-9
} -result 1

test deck-1 {an ngspice error fails the run} -body {
    set f [open $tmp/bad.sp w]
    puts $f "bad deck\nR1 a 0 1k\n.control\nlet x = nosuchvector\n.endc\n.end"
    close $f
    model::run_deck $tmp bad $tmp/bad.sp /dev/null /dev/null
} -returnCodes error -match glob -result {*bad*}

test model-1 {the model's defaults (tt) give the tt pulse: 75.6 mV at 1.015 us} -body {
    model::compile tb_pulse $tmp/tb_pulse.vvp
    model::simulate $tmp/tb_pulse.vvp +table=$tmp/model.dat
    lassign [model::pulse_figures $tmp/model.dat] peak tpeak
    list [near $peak 0.07563 0.005] [near $tpeak 1.015e-6 0.01]
} -result {1 1}

test model-2 {a parameter file with an unknown name stops the model} -body {
    set f [open $tmp/u.par w]; puts $f "c_f 3e-13\nnosuch 1"; close $f
    model::simulate $tmp/tb_pulse.vvp +params=$tmp/u.par +table=$tmp/u.dat
} -returnCodes error -match glob -result {*unknown parameter nosuch*}

test mode-1 {the defaults' 0.5 and 2 us pulses (tt): 56.5 mV at 0.504 us, 30.5 mV at 2.006 us} -body {
    model::simulate $tmp/tb_pulse.vvp +tsel=0.5 +table=$tmp/m05.dat
    model::simulate $tmp/tb_pulse.vvp +tsel=2 +table=$tmp/m2.dat
    lassign [model::pulse_figures $tmp/m05.dat] p05 t05
    lassign [model::pulse_figures $tmp/m2.dat] p2 t2
    list [near $p05 0.05645 0.005] [near $t05 0.504e-6 0.01] [near $p2 0.03051 0.005] [near $t2 2.006e-6 0.01]
} -result {1 1 1 1}

test mode-2 {a 0.5 us parameter moves the 0.5 us pulse alone: R_F2 doubled, twice the peak} -body {
    set f [open $tmp/m.par w]; puts $f "sh_r_05 [expr {2 * 47366.1}]"; close $f
    model::simulate $tmp/tb_pulse.vvp +params=$tmp/m.par +tsel=0.5 +table=$tmp/m05x.dat
    model::simulate $tmp/tb_pulse.vvp +params=$tmp/m.par +table=$tmp/m1x.dat
    lassign [model::pulse_figures $tmp/m05x.dat] p05
    lassign [model::pulse_figures $tmp/m1x.dat] p1
    list [near $p05 [expr {2 * 0.05645}] 0.005] [near $p1 0.07563 0.005]
} -result {1 1}

test mode-2b {the 0.5 us charge amplifier's share counts in the 0.5 us mode alone: doubled, about twice the peak (M1 resets the larger swing faster)} -body {
    set f [open $tmp/k.par w]; puts $f "csa_k0_05 [expr {2 * 1.00179}]"; close $f
    model::simulate $tmp/tb_pulse.vvp +params=$tmp/k.par +tsel=0.5 +table=$tmp/k05.dat
    model::simulate $tmp/tb_pulse.vvp +params=$tmp/k.par +tsel=2 +table=$tmp/k2.dat
    lassign [model::pulse_figures $tmp/k05.dat] p05
    lassign [model::pulse_figures $tmp/k2.dat] p2
    list [near $p05 [expr {2 * 0.05645}] 0.05] [near $p2 0.03051 0.005]
} -result {1 1}

test mode-3 {the 2 us branch counts: without its zero and pole the 2 us pulse peaks 0.2 us later} -body {
    set f [open $tmp/z.par w]; puts $f "sh_tz_2 0\nsh_tx_2 0"; close $f
    model::simulate $tmp/tb_pulse.vvp +params=$tmp/z.par +tsel=2 +table=$tmp/m2z.dat
    lassign [model::pulse_figures $tmp/m2z.dat] p2 t2
    near $t2 2.205e-6 0.01
} -result 1

test mode-4 {a suffix on a parameter that has no modes, or a zero without its pole, stops the model} -body {
    set f [open $tmp/s.par w]; puts $f "out0_2 0.5"; close $f
    set a [catch {model::simulate $tmp/tb_pulse.vvp +params=$tmp/s.par +table=$tmp/s.dat} m1]
    set f [open $tmp/z0.par w]; puts $f "sh_tx_2 0"; close $f
    set b [catch {model::simulate $tmp/tb_pulse.vvp +params=$tmp/z0.par +table=$tmp/s.dat} m2]
    list $a [string match {*unknown parameter out0_2*} $m1] $b [string match {*needs its pole*} $m2]
} -result {1 1 1 1}

test mode-5 {TSEL unknown while the channel is active stops the model} -body {
    set f [open $tmp/tb_x.sv w]
    puts $f {`timescale 1ns/1ps
module tb_x;
  real in_a = 1e-9, out_v, avdd_v = 1.8, tp_v = 1.8;
  logic clk = 1'b0, rst_n = 1'b1, pd = 1'b0;
  wire ready;
  dogwood_fe dut (.IN(in_a), .OUT(out_v), .AVDD(avdd_v), .PD(pd), .CLK(clk), .RST_N(rst_n), .READY(ready),
                  .TSEL(2'bx0), .TPEN(1'b0), .TP(tp_v));
  initial #100 $finish;
endmodule}
    close $f
    exec iverilog -g2012 -o $tmp/tb_x.vvp $tmp/tb_x.sv $root/model/dogwood_fe.sv $root/rtl/seq.sv
    model::simulate $tmp/tb_x.vvp
} -returnCodes error -match glob -result {*TSEL is x0 while the channel is active*}

test tp-1 {a fall of TP by 0.25 V with TPEN high is 10 fC of the detector's sign} -body {
    model::simulate $tmp/tb_pulse.vvp +q=0 +tp_swing=0.25 +table=$tmp/tp.dat
    lassign [model::pulse_figures $tmp/tp.dat] peak
    near $peak 0.07563 0.005
} -result 1

test tp-2 {twice the swing or twice C_INJ, twice the pulse; a rise of TP, the other sign} -body {
    model::simulate $tmp/tb_pulse.vvp +q=0 +tp_swing=0.5 +table=$tmp/tp2.dat
    set f [open $tmp/c.par w]; puts $f "c_inj 80e-15"; close $f
    model::simulate $tmp/tb_pulse.vvp +params=$tmp/c.par +q=0 +tp_swing=0.25 +table=$tmp/tpc.dat
    model::simulate $tmp/tb_pulse.vvp +q=0 +tp_swing=-0.25 +table=$tmp/tpn.dat
    lassign [model::pulse_figures $tmp/tp.dat] p1
    lassign [model::pulse_figures $tmp/tp2.dat] p2
    lassign [model::pulse_figures $tmp/tpc.dat] pc
    lassign [model::pulse_figures $tmp/tpn.dat] pn
    list [near $p2 [expr {2 * $p1}] 0.01] [near $pc [expr {2 * $p1}] 0.01] [near $pn [expr {-$p1}] 0.01]
} -result {1 1 1}

test tp-3 {with TPEN low TP does nothing} -body {
    model::simulate $tmp/tb_pulse.vvp +q=0 +tp_swing=0.25 +tpen=0 +table=$tmp/tp0.dat
    lassign [model::pulse_figures $tmp/tp0.dat] peak
    expr {abs($peak) < 1e-6}
} -result 1

test tp-4 {the test pulse at 2 us matches the detector's charge there} -body {
    model::simulate $tmp/tb_pulse.vvp +tsel=2 +q=0 +tp_swing=0.25 +table=$tmp/tp2us.dat
    lassign [model::pulse_figures $tmp/tp2us.dat] pt
    lassign [model::pulse_figures $tmp/m2.dat] pd
    near $pt $pd 1e-3
} -result 1

test model-3 {twice the charge gives twice the peak} -body {
    model::simulate $tmp/tb_pulse.vvp +q=20e-15 +table=$tmp/q20.dat
    lassign [model::pulse_figures $tmp/q20.dat] peak
    near $peak [expr {2 * 0.07563}] 0.01
} -result 1

# THE MODEL'S NOISE: ENC FROM A SET OF SAMPLES

test enc-1 {ten samples of +-1 uV on 1 uV/e- give sqrt(10/9) e-} -body {
    set vs {}
    for {set k 0} {$k < 10} {incr k} {
        lappend vs [expr {($k % 2) ? 1e-6 : -1e-6}]
    }
    near [model::enc_of_samples $vs 1e-6] [expr {sqrt(10.0 / 9.0)}] 1e-9
} -result 1

test enc-2 {twice the spread is twice the ENC, the offset is no noise, order does not count} -body {
    set vs {0.50 0.52 0.47 0.51 0.49 0.53 0.48 0.50 0.46 0.54}
    set e1 [model::enc_of_samples $vs 1e-6]
    set e2 [model::enc_of_samples [lmap v $vs {expr {2.0 * ($v - 0.5) + 7.0}}] 1e-6]
    set e3 [model::enc_of_samples [lreverse $vs] 1e-6]
    list [near $e2 [expr {2.0 * $e1}] 1e-9] [near $e3 $e1 1e-12]
} -result {1 1}

test enc-3 {a larger gain gives a smaller ENC} -body {
    set vs {0.50 0.52 0.47 0.51 0.49 0.53 0.48 0.50 0.46 0.54}
    near [model::enc_of_samples $vs 2e-6] [expr {0.5 * [model::enc_of_samples $vs 1e-6]}] 1e-9
} -result 1

test enc-4 {fewer than ten samples fail} -body {
    model::enc_of_samples {1 2 3} 1e-6
} -returnCodes error -match glob -result {*at least ten samples*}

test enc-5 {a garbled sample fails} -body {
    model::enc_of_samples {1 2 3 4 5 6 7 8 9 oops} 1e-6
} -returnCodes error -match glob -result {sample is not a number*}

test enc-6 {no gain fails} -body {
    model::enc_of_samples {1 2 3 4 5 6 7 8 9 10} 0
} -returnCodes error -match glob -result {gain must be*}

test vpe-1 {76.3 mV for 10 fC is 1.2225 uV/e-} -body {
    near [model::volts_per_electron 0.6305 0.5542 10e-15] [expr {0.0763 / (10e-15 / 1.602176634e-19)}] 1e-9
} -result 1

test vpe-2 {peak and baseline swapped fail} -body {
    model::volts_per_electron 0.5542 0.6305 10e-15
} -returnCodes error -match glob -result {*not above its baseline*}

test vpe-3 {a missing charge fails} -body {
    model::volts_per_electron 0.6305 0.5542 ""
} -returnCodes error -match glob -result {not a number*}

test ntab-1 {a noise table is read, a short one fails, a garbled one fails} -body {
    set f [open $tmp/n.dat w]
    puts $f "pulse out_tpk out_max t_max\n0 0.63 0.631 1.0e-6\n1 0.62 0.621 1.0e-6\n2 0.64 0.641 1.0e-6"
    close $f
    set t [model::noise_table $tmp/n.dat 3]
    set short [catch {model::noise_table $tmp/n.dat 4} m1]
    set f [open $tmp/g.dat w]
    puts $f "pulse out_tpk out_max t_max\n0 0.63 0.631 1.0e-6\n1 x 0.621 1.0e-6"
    close $f
    set garbled [catch {model::noise_table $tmp/g.dat 2} m2]
    list [dict get $t out_tpk] $short [string match {*3 pulses, 4 asked*} $m1] $garbled [string match {*not a number*} $m2]
} -result {{0.63 0.62 0.64} 1 1 1 1}

test said-1 {printed figures are read; a garbled one or a missing file fails} -body {
    set f [open $tmp/c.log w]
    puts $f "c_f_ff = 313.2\nsome line\ntrans_enc_e_1n = 209.0"
    close $f
    set d [model::said $tmp/c.log]
    set f [open $tmp/b.log w]
    puts $f "trans_enc_e_1n = lots"
    close $f
    list [dict get $d trans_enc_e_1n] [catch {model::said $tmp/b.log}] [catch {model::said $tmp/none.log}]
} -result {209.0 1 1}

# THE PULSE OF A RESPONSE, THE SHARE'S TABLE, THE STATIC LAWS

# K / (1 + tau s)^2 at 40 points a decade, 1 kHz to 100 MHz
proc crrc2 {k tau} {
    set pi [expr {acos(-1)}]
    set fs {}; set hs {}
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {1e3 * pow(10, $i / 40.0)}]
        set d [meas::cmul [list 1.0 [expr {2 * $pi * $f * $tau}]] [list 1.0 [expr {2 * $pi * $f * $tau}]]]
        lappend fs $f
        lappend hs [meas::cdiv [list $k 0.0] $d]
    }
    return [list $fs $hs]
}

test imp-1 {K/(1 + tau s)^2: peak q K/(e tau) at tau} -body {
    lassign [crrc2 1e7 1e-6] fs hs
    lassign [model::impulse_peak $fs $hs 1e-15 0.5e-6 2e-6 5e-9] peak t
    list [near $peak [expr {1e-15 * 1e7 / (exp(1) * 1e-6)}] 0.005] [near $t 1e-6 0.04]
} -result {1 1}

test imp-2 {twice the charge, twice the peak; a later pole, a later peak} -body {
    lassign [crrc2 1e7 1e-6] fs hs
    set a [lindex [model::impulse_peak $fs $hs 1e-15 0.5e-6 2e-6 5e-9] 0]
    set b [lindex [model::impulse_peak $fs $hs 2e-15 0.5e-6 2e-6 5e-9] 0]
    lassign [crrc2 1e7 1.5e-6] fs2 hs2
    set t2 [lindex [model::impulse_peak $fs2 $hs2 1e-15 0.5e-6 3e-6 5e-9] 1]
    list [near $b [expr {2 * $a}] 1e-9] [near $t2 1.5e-6 0.04]
} -result {1 1}

test imp-3 {the response turned negative has no positive peak of that size} -body {
    lassign [crrc2 -1e7 1e-6] fs hs
    set peak [lindex [model::impulse_peak $fs $hs 1e-15 0.5e-6 2e-6 5e-9] 0]
    expr {$peak < 0}
} -result 1

test imp-4 {a garbled response or falling frequencies fail} -body {
    lassign [crrc2 1e7 1e-6] fs hs
    set a [catch {model::impulse_peak $fs [lreplace $hs 3 3 {1.0 oops}] 1e-15 0.5e-6 2e-6 5e-9} m1]
    set b [catch {model::impulse_peak [lreverse $fs] $hs 1e-15 0.5e-6 2e-6 5e-9} m2]
    list $a [string match {*not a pair of numbers*} $m1] $b [string match {*rising*} $m2]
} -result {1 1 1 1}

test interp-1 {inside, on a point and beyond both ends} -body {
    set xs {0.0 1.0 3.0}; set ys {1.0 3.0 4.0}
    list [model::interp $xs $ys 0.5] [model::interp $xs $ys 1.0] [model::interp $xs $ys 5.0] [model::interp $xs $ys -1.0]
} -result {2.0 3.0 5.0 -1.0}

test interp-2 {abscissae that do not rise fail} -body {
    model::interp {0.0 0.0 1.0} {1 2 3} 0.5
} -returnCodes error -match glob -result {*rising*}

test law-1 {y = 2x + 0.01 x^2: gain 2.01 at 0.5, 0.75 % off it at 1, either order} -body {
    set xs {}; set ys {}
    for {set k 0} {$k <= 100} {incr k} {
        set x [expr {$k / 100.0}]
        lappend xs $x
        lappend ys [expr {2 * $x + 0.01 * $x * $x}]
    }
    lassign [model::static_law_dev $xs $ys 0.5 -1 10] dev ref
    lassign [model::static_law_dev [lreverse $xs] [lreverse $ys] 0.5 -1 10] dev2 ref2
    list [near $ref 2.01 1e-3] [near $dev [expr {0.0199 / 2.01 / 2}] 0.02] [near $dev2 $dev 1e-9] [near $ref2 $ref 1e-9]
} -result {1 1 1 1}

test law-2 {a sweep that misses the reference fails} -body {
    model::static_law_dev {0 1 2} {0 2 4} 5 -1 10
} -returnCodes error -match glob -result {*does not reach*}

file delete -force $tmp

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
