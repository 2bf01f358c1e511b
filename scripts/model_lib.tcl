source [file join [file dirname [file dirname [file normalize [info script]]]] meas measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable k_b 1.380649e-23
    variable q_e 1.602176634e-19
}

# DECKS

# Runs one plain ngspice deck in DIR/NAME. The run's header (models, corner,
# temperature, supplies) and the cells' netlist go in after the title line,
# then the lines of PARAMS (a dict of .param name -> value); $ROOT stands for
# the project's root as in the channel's decks. Returns ngspice's output; a
# non-zero exit or an error line in the output fails.
proc model::run_deck {dir name deck header netlist {params {}}} {
    variable root
    set run [file join $dir $name]
    file mkdir $run
    set f [open $deck r]
    set text [read $f]
    close $f
    lassign [set_params [split [string map [list {$ROOT} $root] $text] \n] $params] lines params
    set head [list [lindex $lines 0] ".include $header" ".include $netlist"]
    dict for {key value} $params {
        lappend head ".param $key=$value"
    }
    set out [open [file join $run run.sp] w]
    puts $out [join [concat $head [lrange $lines 1 end]] \n]
    close $out
    set status [catch {exec -ignorestderr sh -c "cd '$run' && ngspice -b run.sp" 2>@1} log]
    set f [open [file join $run run.log] w]
    puts $f $log
    close $f
    if {$status} {
        error "ngspice failed on $name (see [file join $run run.log])"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line] || [string match -nocase "*simulation*aborted*" $line]
                || [string match -nocase "*no such vector*" $line] || [string match "*measure*failed*" $line]} {
            error "ngspice on $name: [string trim $line] (see [file join $run run.log])"
        }
    }
    return $log
}

# A deck's own ".param" lines take PARAMS' values in place: ngspice keeps the
# last definition of a name, so a line added after the title would lose to
# the deck's own (benches/pulse.sp sets tsel=1). Returns the lines and what
# is left of PARAMS, the names that the deck does not set.
proc model::set_params {lines params} {
    set set {}
    set out {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            dict for {key value} $params {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $key]} {
                    error "not a parameter name: '$key'"
                }
                if {[regsub -all -nocase "(\\s)$key\\s*=\\s*\\S+" $line "\\1$key=$value" line]} {
                    lappend set $key
                }
            }
        }
        lappend out $line
    }
    foreach key $set {
        dict unset params $key
    }
    return [list $out $params]
}

# Lines "KEY word value word value ..." that a deck echoed, as a list of dicts
# (the words before the first pair are the dict's 'key' entries: op 1e-09 out
# 0.55 ... gives {key {op 1e-09} out 0.55 ...}). Every value must be a number.
proc model::echoed {log key {nkey 1}} {
    set found {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $key} {
            continue
        }
        set rest [lrange $words [expr {$nkey + 1}] end]
        if {[llength $rest] % 2} {
            error "ragged line: $line"
        }
        set d [dict create key [lrange $words 0 $nkey]]
        foreach {name value} $rest {
            if {![string is double -strict $value]} {
                error "not a number for $name: $line"
            }
            dict set d $name $value
        }
        lappend found $d
    }
    if {[llength $found] == 0} {
        error "no line '$key ...' in the output"
    }
    return $found
}

# FITS

# A complex response {re im} at each frequency, fitted with an all-pole
#   H = k0 / (1 + c1 s + ... + cN s^N),  s = j 2 pi f,  N = order (1 to 3),
# by least squares on 1/H = d0 + d1 s + ... + dN s^N, whose real part holds
# the even and whose imaginary part the odd terms; each point is weighted by
# |H| so that the error is relative, and s is scaled by 2 pi 1 MHz for the
# conditioning. Returns {k0 c1 ... cN}.
proc model::fit_lowpass {freqs res ims {order 2}} {
    if {[llength $freqs] != [llength $res] || [llength $freqs] != [llength $ims] || [llength $freqs] < $order + 2} {
        error "fit needs equal lists of at least [expr {$order + 2}] points"
    }
    if {$order < 1 || $order > 3} {
        error "order must be 1, 2 or 3"
    }
    set pi [expr {acos(-1)}]
    set w_ref [expr {2 * $pi * 1e6}]
    set n [expr {$order + 1}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach f $freqs re $res im $ims {
        set m2 [expr {double($re) * $re + double($im) * $im}]
        if {$m2 == 0} {
            error "response is zero at $f Hz"
        }
        set x [expr {2 * $pi * $f / $w_ref}]
        set wt [expr {sqrt($m2)}]
        # rows of the real and the imaginary part: s^k = (j x)^k
        set row_re {}; set row_im {}
        for {set k 0} {$k < $n} {incr k} {
            set p [expr {$x ** $k}]
            switch [expr {$k % 4}] {
                0 { lappend row_re $p; lappend row_im 0.0 }
                1 { lappend row_re 0.0; lappend row_im $p }
                2 { lappend row_re [expr {-$p}]; lappend row_im 0.0 }
                3 { lappend row_re 0.0; lappend row_im [expr {-$p}] }
            }
        }
        set y_re [expr {$wt * $re / $m2}]
        set y_im [expr {-$wt * $im / $m2}]
        foreach row [list $row_re $row_im] y [list $y_re $y_im] {
            for {set i 0} {$i < $n} {incr i} {
                set ri [expr {$wt * [lindex $row $i]}]
                for {set j 0} {$j < $n} {incr j} {
                    set m($i,$j) [expr {$m($i,$j) + $ri * $wt * [lindex $row $j]}]
                }
                set m($i,$n) [expr {$m($i,$n) + $ri * $y}]
            }
        }
    }
    set x [solve m $n]
    set d0 [lindex $x 0]
    if {$d0 == 0} {
        error "no gain at low frequency"
    }
    set result [list [expr {1.0 / $d0}]]
    for {set k 1} {$k < $n} {incr k} {
        lappend result [expr {[lindex $x $k] / $d0 / ($w_ref ** $k)}]
    }
    return $result
}

# Solves the N linear equations held in the caller's array NAME, m(i,j) for
# i in 0..N-1 and j in 0..N (column N the right-hand side), by Gauss-Jordan
# elimination with partial pivoting. Returns the N unknowns.
proc model::solve {name n} {
    upvar 1 $name m
    for {set c 0} {$c < $n} {incr c} {
        set piv $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs($m($r,$c)) > abs($m($piv,$c))} {
                set piv $r
            }
        }
        if {$m($piv,$c) == 0} {
            error "singular fit"
        }
        if {$piv != $c} {
            for {set j 0} {$j <= $n} {incr j} {
                set tmp $m($c,$j); set m($c,$j) $m($piv,$j); set m($piv,$j) $tmp
            }
        }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set factor [expr {$m($r,$c) / $m($c,$c)}]
            for {set j $c} {$j <= $n} {incr j} {
                set m($r,$j) [expr {$m($r,$j) - $factor * $m($c,$j)}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {$m($i,$n) / $m($i,$i)}]
    }
    return $x
}

# A complex response {re im} at each frequency, fitted with
#   H = k0 (1 + b1 s + ... + bM s^M) / (1 + c1 s + ... + cN s^N),
# M = nzero (0 to 2), N = npole (1 to 4), s = j 2 pi f, by the linear least
# squares of Sanathanan and Koerner: N(s) - H D(s) = 0 weighted by
# 1 / |H D'(s)|, D' the previous pass's denominator (1 in the first), so that
# the error is relative; 8 passes. s is scaled by 2 pi 1 MHz for the
# conditioning. Returns {k0 {b1 .. bM} {c1 .. cN}}.
proc model::fit_rational {freqs res ims nzero npole} {
    set nu [expr {$nzero + 1 + $npole}]
    if {$nzero < 0 || $nzero > 2 || $npole < 1 || $npole > 4} {
        error "fit_rational takes 0 to 2 zeros and 1 to 4 poles"
    }
    if {[llength $freqs] != [llength $res] || [llength $freqs] != [llength $ims] || [llength $freqs] < $nu} {
        error "fit needs equal lists of at least $nu points"
    }
    set pi [expr {acos(-1)}]
    set w_ref [expr {2 * $pi * 1e6}]
    # the previous pass's denominator, as scaled coefficients d1 .. dN
    set d [lrepeat $npole 0.0]
    for {set pass 0} {$pass < 8} {incr pass} {
        for {set i 0} {$i < $nu} {incr i} {
            for {set j 0} {$j <= $nu} {incr j} {
                set m($i,$j) 0.0
            }
        }
        foreach f $freqs re $res im $ims {
            foreach v [list $f $re $im] {
                if {![is_number $v]} {
                    error "not a number in the response: '$v'"
                }
            }
            set h [list [expr {double($re)}] [expr {double($im)}]]
            set mag [expr {hypot($re, $im)}]
            if {$mag == 0} {
                error "response is zero at $f Hz"
            }
            set x [expr {2 * $pi * $f / $w_ref}]
            # s^k for k = 0 .. max(M, N), and D'(s)
            set p {1.0 0.0}
            set pows [list $p]
            set den {1.0 0.0}
            for {set k 1} {$k <= max($nzero, $npole)} {incr k} {
                set p [meas::cmul $p [list 0.0 $x]]
                lappend pows $p
                if {$k <= $npole} {
                    set den [meas::cadd $den [meas::cscale [lindex $d [expr {$k - 1}]] $p]]
                }
            }
            set wt [expr {1.0 / ($mag * hypot([lindex $den 0], [lindex $den 1]))}]
            # unknowns: n0 .. nM, then d1 .. dN; N(s) - H (d1 s + ...) = H
            set row {}
            for {set k 0} {$k <= $nzero} {incr k} {
                lappend row [lindex $pows $k]
            }
            for {set k 1} {$k <= $npole} {incr k} {
                lappend row [meas::cscale -1.0 [meas::cmul $h [lindex $pows $k]]]
            }
            foreach part {0 1} {
                set y [expr {$wt * [lindex $h $part]}]
                for {set i 0} {$i < $nu} {incr i} {
                    set ri [expr {$wt * [lindex $row $i $part]}]
                    for {set j 0} {$j < $nu} {incr j} {
                        set m($i,$j) [expr {$m($i,$j) + $ri * $wt * [lindex $row $j $part]}]
                    }
                    set m($i,$nu) [expr {$m($i,$nu) + $ri * $y}]
                }
            }
        }
        set x [solve m $nu]
        set d [lrange $x [expr {$nzero + 1}] end]
    }
    set n0 [lindex $x 0]
    if {$n0 == 0} {
        error "no gain at low frequency"
    }
    set bs {}
    for {set k 1} {$k <= $nzero} {incr k} {
        lappend bs [expr {[lindex $x $k] / $n0 / ($w_ref ** $k)}]
    }
    set cs {}
    for {set k 1} {$k <= $npole} {incr k} {
        lappend cs [expr {[lindex $d [expr {$k - 1}]] / ($w_ref ** $k)}]
    }
    return [list $n0 $bs $cs]
}

# 1 + c1 s + c2 s^2 + c3 s^3 as (1 + tau s)(1 + a1 s + a2 s^2), tau the
# largest real root's time constant (Newton from c1, the sum of the time
# constants). Returns {tau a1 a2}.
proc model::split_cubic {c1 c2 c3} {
    if {$c3 == 0} {
        error "not a cubic"
    }
    # (1 + t s)(1 + a1 s + a2 s^2) = 1 + (t + a1) s + (a2 + t a1) s^2 + t a2 s^3
    lassign [slowest_pole [list $c1 $c2 $c3]] t rest
    return [list $t {*}$rest]
}

# The largest real time constant of 1 + c1 s + ... + cN s^N (Newton from c1,
# the sum of the time constants, on t^N - c1 t^(N-1) + c2 t^(N-2) - ...) and
# the polynomial left when (1 + tau s) is divided out. Returns
# {tau {e1 .. e(N-1)}}.
proc model::slowest_pole {coeffs} {
    set n [llength $coeffs]
    if {$n < 2} {
        error "the slowest pole needs a polynomial of order 2 or more"
    }
    foreach c $coeffs {
        if {![is_number $c]} {
            error "not a number in the polynomial: '$c'"
        }
    }
    if {[lindex $coeffs end] == 0} {
        error "the polynomial's last coefficient is nil"
    }
    # q(t) = sum_k (-1)^k c_k t^(N-k), c_0 = 1
    set q [list 1.0]
    set sign 1.0
    foreach c $coeffs {
        set sign [expr {-$sign}]
        lappend q [expr {$sign * $c}]
    }
    set t [lindex $coeffs 0]
    for {set k 0} {$k < 200} {incr k} {
        set f 0.0; set g 0.0
        foreach a $q {
            set g [expr {$g * $t + $f}]
            set f [expr {$f * $t + $a}]
        }
        if {$g == 0} break
        set step [expr {$f / $g}]
        set t [expr {$t - $step}]
        if {abs($step) < 1e-15 * abs($t)} break
    }
    if {!($t > 0)} {
        error "no positive real time constant in 1 + [join $coeffs { s + }] s^$n"
    }
    # (1 + t s)(1 + e1 s + ...): e_k = c_k - t e_(k-1), the last from c_N / t
    set es {}
    set prev 1.0
    for {set k 0} {$k < $n - 1} {incr k} {
        set prev [expr {[lindex $coeffs $k] - $t * $prev}]
        lappend es $prev
    }
    lset es end [expr {[lindex $coeffs end] / $t}]
    return [list $t $es]
}

# 1 + c1 s + ... + c4 s^4 as (1 + tau s)(1 + tau_x s)(1 + a1 s + a2 s^2),
# tau the largest and tau_x the next real root's time constant. Returns
# {tau tau_x a1 a2}.
proc model::split_quartic {c1 c2 c3 c4} {
    lassign [slowest_pole [list $c1 $c2 $c3 $c4]] tau rest
    lassign [slowest_pole $rest] tau_x rise
    return [list $tau $tau_x {*}$rise]
}

# A rational fit {k0 {b1 ..} {c1 ..}} at f (Hz), as {re im}.
proc model::rational_at {fit f} {
    lassign $fit k0 bs cs
    set s [list 0.0 [expr {2 * acos(-1) * $f}]]
    set num {1.0 0.0}
    set p {1.0 0.0}
    foreach b $bs {
        set p [meas::cmul $p $s]
        set num [meas::cadd $num [meas::cscale $b $p]]
    }
    set den {1.0 0.0}
    set p {1.0 0.0}
    foreach c $cs {
        set p [meas::cmul $p $s]
        set den [meas::cadd $den [meas::cscale $c $p]]
    }
    return [meas::cscale $k0 [meas::cdiv $num $den]]
}

# Worst relative error |H_fit / H - 1| of a rational fit over the points.
proc model::rational_error {freqs res ims fit} {
    set worst 0.0
    foreach f $freqs re $res im $ims {
        set ratio [meas::cdiv [rational_at $fit $f] [list $re $im]]
        set worst [expr {max($worst, hypot([lindex $ratio 0] - 1.0, [lindex $ratio 1]))}]
    }
    return $worst
}

# THE STAGES AS THE MODEL TAKES THEM

# The real shaper's transimpedance (sign turned) at the frequencies FREQS,
# fitted as
#   R (1 + tz s) / ((1 + tau s)(1 + tx s)(1 + a1 s + a2 s^2)):
# with BRANCH 1 (the 2 us mode) the branch R_SX C_F2X gives the zero tz and
# the pole tx, fitted with four poles and split; with BRANCH 0 it is absent
# (tz = tx = 0) and the fit is an all-pole cubic. Returns the model's
# parameters sh_r sh_tau sh_tz sh_tx sh_a1 sh_a2 and the fit's worst error err.
proc model::fit_shaper {freqs res ims branch} {
    if {$branch} {
        set fit [fit_rational $freqs $res $ims 1 4]
        lassign $fit r bs cs
        lassign [split_quartic {*}$cs] tau tx a1 a2
        set tz [lindex $bs 0]
        if {!($tz > $tx && $tx > 0)} {
            error "shaper: the branch's zero $tz s is not slower than its pole $tx s"
        }
        set err [rational_error $freqs $res $ims $fit]
    } else {
        set fit [fit_lowpass $freqs $res $ims 3]
        set r [lindex $fit 0]
        lassign [split_cubic {*}[lrange $fit 1 end]] tau a1 a2
        set tz 0.0
        set tx 0.0
        set err [fit_error $freqs $res $ims $fit]
    }
    return [dict create sh_r $r sh_tau $tau sh_tz $tz sh_tx $tx sh_a1 $a1 sh_a2 $a2 err $err]
}

# The real integrator's gain (sign turned) at the frequencies FREQS, fitted as
# A_I / ((1 + tau3 s)(1 + tau_out s)(1 + tau_r s)): the network's pole, the
# output pole and the rise; a complex pair after tau3 stays one second-order
# section (int_tauo 0, int_a1 and int_a2 its coefficients). Returns the
# model's parameters int_a int_tau int_tauo int_a1 int_a2 and the fit's worst
# error err.
proc model::fit_integ {freqs res ims} {
    set fit [fit_lowpass $freqs $res $ims 3]
    lassign [split_cubic {*}[lrange $fit 1 end]] tau a1 a2
    set in [dict create int_a [lindex $fit 0] int_tau $tau]
    if {[catch {two_poles $a1 $a2} poles]} {
        # a complex pair: the output pole and the rise stay one section
        dict set in int_tauo 0.0
        dict set in int_a1 $a1
        dict set in int_a2 $a2
    } else {
        lassign $poles tau_o tau_r
        dict set in int_tauo $tau_o
        dict set in int_a1 $tau_r
        dict set in int_a2 0.0
    }
    dict set in err [fit_error $freqs $res $ims $fit]
    return $in
}

# Worst relative error |H_fit / H - 1| of a fit over the points.
proc model::fit_error {freqs res ims fit} {
    set k0 [lindex $fit 0]
    set pi [expr {acos(-1)}]
    set worst 0.0
    foreach f $freqs re $res im $ims {
        set w [expr {2 * $pi * $f}]
        set den {1.0 0.0}
        set p {1.0 0.0}
        foreach c [lrange $fit 1 end] {
            set p [meas::cmul $p [list 0.0 $w]]
            set den [meas::cadd $den [meas::cscale $c $p]]
        }
        set ratio [meas::cdiv [meas::cdiv [list $k0 0.0] $den] [list $re $im]]
        set err [expr {hypot([lindex $ratio 0] - 1.0, [lindex $ratio 1])}]
        set worst [expr {max($worst, $err)}]
    }
    return $worst
}

# The two time constants of 1 + a1 s + a2 s^2 with real roots, larger first.
proc model::two_poles {a1 a2} {
    set disc [expr {$a1 * $a1 - 4.0 * $a2}]
    if {$a1 <= 0 || $a2 <= 0 || $disc < 0} {
        error "no two real poles in 1 + $a1 s + $a2 s^2"
    }
    set root [expr {sqrt($disc)}]
    return [list [expr {0.5 * ($a1 + $root)}] [expr {0.5 * ($a1 - $root)}]]
}

# The points of a response within fmin..fmax, as three lists.
proc model::band {freqs res ims fmin fmax} {
    set fs {}; set rs {}; set is {}
    foreach f $freqs re $res im $ims {
        if {$f >= $fmin && $f <= $fmax} {
            lappend fs $f; lappend rs $re; lappend is $im
        }
    }
    if {[llength $fs] < 3} {
        error "fewer than three points between $fmin and $fmax Hz"
    }
    return [list $fs $rs $is]
}

# Point-by-point ratio of two complex responses.
proc model::ratio {res1 ims1 res2 ims2} {
    set rs {}; set is {}
    foreach a $res1 b $ims1 c $res2 d $ims2 {
        lassign [meas::cdiv [list $a $b] [list $c $d]] r i
        lappend rs $r; lappend is $i
    }
    return [list $rs $is]
}

# M1's law from (V_SG, I) points in saturation, fitted with the EKV form
#   I = I_S ln^2(1 + exp((V_SG - V_T) / (2 n U_T))),
# whose strong-inversion limit is the square law of De Geronimo and O'Connor,
# "A CMOS detector leakage current self-adaptable continuous reset system",
# section 2.2. For each I_S on a grid, ln(exp(sqrt(I/I_S)) - 1) is a
# straight line in V_SG, fitted by least squares; the I_S with the least
# squared error in V_SG wins. Returns {I_S V_T n worst_error_V}.
proc model::fit_ekv {vsgs currents u_t} {
    if {[llength $vsgs] != [llength $currents] || [llength $vsgs] < 4} {
        error "EKV fit needs at least four (V_SG, I) points"
    }
    foreach i $currents {
        if {$i <= 0} {
            error "EKV fit needs positive currents, got $i"
        }
    }
    set best ""
    set lo [expr {log(1e-12)}]
    set hi [expr {log(1e-4)}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set steps 200
        for {set k 0} {$k <= $steps} {incr k} {
            set i_s [expr {exp($lo + ($hi - $lo) * $k / $steps)}]
            set fit [fit_ekv_at $vsgs $currents $i_s $u_t]
            if {$fit ne "" && ($best eq "" || [lindex $fit 3] < [lindex $best 3])} {
                set best $fit
            }
        }
        if {$best eq ""} {
            error "EKV fit found no specific current"
        }
        set c [expr {log([lindex $best 0])}]
        set span [expr {($hi - $lo) / 20.0}]
        set lo [expr {$c - $span}]
        set hi [expr {$c + $span}]
    }
    lassign $best i_s v_t n sse
    set worst 0.0
    foreach v $vsgs i $currents {
        set y [expr {log(exp(sqrt($i / $i_s)) - 1.0)}]
        set v_fit [expr {$v_t + 2.0 * $n * $u_t * $y}]
        set worst [expr {max($worst, abs($v_fit - $v))}]
    }
    return [list $i_s $v_t $n $worst]
}

proc model::fit_ekv_at {vsgs currents i_s u_t} {
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set ys {}
    foreach v $vsgs i $currents {
        set r [expr {sqrt($i / $i_s)}]
        if {$r > 600} {
            return ""
        }
        set y [expr {log(exp($r) - 1.0)}]
        lappend ys $y
        incr n
        set sx [expr {$sx + $v}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $v * $v}]; set sxy [expr {$sxy + $v * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det == 0} {
        return ""
    }
    set a [expr {($n * $sxy - $sx * $sy) / $det}]
    set b [expr {($sy - $a * $sx) / $n}]
    if {$a <= 0} {
        return ""
    }
    set sse 0.0
    foreach v $vsgs y $ys {
        set dv [expr {($y - $b) / $a - $v}]
        set sse [expr {$sse + $dv * $dv}]
    }
    return [list $i_s [expr {-$b / $a}] [expr {1.0 / (2.0 * $a * $u_t)}] $sse]
}

# Linear least-squares slope of y on x.
proc model::slope {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "slope needs two equal lists of at least two points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det == 0} {
        error "slope needs two distinct abscissae"
    }
    return [expr {($n * $sxy - $sx * $sy) / $det}]
}

# PULSES AND THE AGREEMENT

# Amplitude (V), peaking time (s) and baseline (V) of the pulse in a table
# "time v(out) v(mark)": the pulse starts at the marker's first rising edge.
proc model::pulse_figures {path} {
    set t [meas::read_table $path]
    set ts [meas::column $t time]
    set t0 [meas::edge $ts [meas::column $t v(mark)] rise]
    return [meas::pulse_peak $ts [meas::column $t v(out)] $t0 5e-6]
}

# A finite number: not empty, not garbled, not NaN or infinite.
proc model::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# |100 (model - transistors) / transistors|, for two positive peaks.
proc model::peak_err_pct {model_peak transistor_peak} {
    foreach value [list $model_peak $transistor_peak] {
        if {![is_number $value]} {
            error "not a number: '$value'"
        }
    }
    if {$transistor_peak <= 0} {
        error "transistor peak must be positive, got $transistor_peak"
    }
    if {$model_peak <= 0} {
        error "model peak must be positive, got $model_peak"
    }
    return [expr {abs(100.0 * ($model_peak - $transistor_peak) / $transistor_peak)}]
}

# PARAMETER FILES: "name value" lines

proc model::write_params {path params} {
    set f [open $path w]
    dict for {name value} $params {
        if {![is_number $value]} {
            close $f
            error "parameter $name is not a number: '$value'"
        }
        puts $f [format "%s %.10g" $name $value]
    }
    close $f
}

proc model::read_params {path} {
    return [meas::read_pairs $path]
}

# ICARUS

# Compiles the model with the sequencer's RTL and a bench of model/ into EXE.
proc model::compile {bench exe} {
    variable root
    if {[catch {exec iverilog -g2012 -o $exe [file join $root model $bench.sv] \
                    [file join $root model dogwood_fe.sv] [file join $root rtl seq.sv] 2>@1} log]} {
        error "iverilog failed on $bench: $log"
    }
}

# Runs a compiled bench with plusargs; fails on a non-zero exit or a fatal line.
proc model::simulate {exe args} {
    if {[catch {exec vvp -n $exe {*}$args 2>@1} log]} {
        error "vvp failed: $log"
    }
    if {[regexp -line {^(FATAL|ERROR|.*\$fatal).*$} $log line]} {
        error "vvp: $line"
    }
    return $log
}

# M1'S LAW as the model evaluates it (EKV, body on the source): current and
# conductance with CSAOUT at v and IN at v_in, and the level for a current.
proc model::ekv_current {law v} {
    lassign [ekv_args $law $v] i_s xf xr
    return [expr {$i_s * ([softplus [expr {$xf / 2.0}]] ** 2 - [softplus [expr {$xr / 2.0}]] ** 2)}]
}

proc model::ekv_conductance {law v} {
    lassign [ekv_args $law $v] i_s xf xr n u_t
    set df [expr {[softplus [expr {$xf / 2.0}]] / (1.0 + exp(-$xf / 2.0)) / ($n * $u_t)}]
    set dr [expr {[softplus [expr {$xr / 2.0}]] / (1.0 + exp(-$xr / 2.0)) * (1.0 / ($n * $u_t) - 1.0 / $u_t)}]
    return [expr {$i_s * ($df - $dr)}]
}

proc model::ekv_level {law i} {
    set d $law
    set v [expr {[dict get $d vgg] + [dict get $d ekv_vt]
                 + 2.0 * [dict get $d ekv_n] * [dict get $d u_t] * log(exp(sqrt($i / [dict get $d ekv_is])) - 1.0)}]
    for {set k 0} {$k < 30} {incr k} {
        set v [expr {$v - ([ekv_current $law $v] - $i) / [ekv_conductance $law $v]}]
    }
    return $v
}

# law: a dict with ekv_is ekv_vt ekv_n vgg v_in u_t
proc model::ekv_args {law v} {
    foreach key {ekv_is ekv_vt ekv_n vgg v_in u_t} {
        if {![dict exists $law $key]} {
            error "M1's law has no $key"
        }
    }
    set n [dict get $law ekv_n]
    set u_t [dict get $law u_t]
    set xf [expr {($v - [dict get $law vgg] - [dict get $law ekv_vt]) / ($n * $u_t)}]
    set xr [expr {$xf - ($v - [dict get $law v_in]) / $u_t}]
    return [list [dict get $law ekv_is] $xf $xr $n $u_t]
}

proc model::softplus {x} {
    if {$x > 40} {
        return $x
    }
    return [expr {log(1.0 + exp($x))}]
}

# NOISE OF THE MODEL (scripts/model_noise.tcl)

# The ENC of a set of samples of OUT, each read at the same time of its own
# pulse (or of a baseline with no pulse): their spread, the sample standard
# deviation (n - 1), over the gain in V per electron. Returns electrons.
proc model::enc_of_samples {values volts_per_electron} {
    if {![is_number $volts_per_electron] || $volts_per_electron <= 0} {
        error "gain must be a positive number of V per electron, got '$volts_per_electron'"
    }
    set n [llength $values]
    if {$n < 10} {
        error "an ENC needs at least ten samples, got $n"
    }
    set sum 0.0
    foreach v $values {
        if {![is_number $v]} {
            error "sample is not a number: '$v'"
        }
        set sum [expr {$sum + $v}]
    }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach v $values {
        set ss [expr {$ss + ($v - $mean) ** 2}]
    }
    return [expr {sqrt($ss / ($n - 1)) / $volts_per_electron}]
}

# The gain in V per electron of a noiseless pulse: (peak - baseline) over the
# charge q (C) in electrons. A pulse at or under its baseline fails.
proc model::volts_per_electron {peak baseline q} {
    foreach value [list $peak $baseline $q] {
        if {![is_number $value]} {
            error "not a number: '$value'"
        }
    }
    if {$q <= 0} {
        error "charge must be positive, got $q"
    }
    if {$peak <= $baseline} {
        error "pulse $peak V is not above its baseline $baseline V"
    }
    variable q_e
    return [expr {($peak - $baseline) / ($q / $q_e)}]
}

# The table of model/tb_noise.sv, "pulse out_tpk out_max t_max", as a dict of
# columns; fails on a missing or garbled table, or fewer than COUNT rows.
proc model::noise_table {path count} {
    set t [meas::read_table $path]
    foreach name {pulse out_tpk out_max t_max} {
        meas::column $t $name
    }
    set n [llength [dict get $t pulse]]
    if {$n < $count} {
        error "$path: $n pulses, $count asked for"
    }
    return $t
}

# The figures printed by a bench's command.log, "name = value" lines, as a dict.
proc model::said {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path r]
    set said [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                close $f
                error "$path: $name is not a number: '$value'"
            }
            dict set said $name $value
        }
    }
    close $f
    return $said
}

# THE PULSE OF A RESPONSE

# The peak (V) and its time (s) of the response to a charge q (C) drawn as an
# impulse through a transfer H (V/A) known at the frequencies of FREQS (Hz,
# rising) as {re im} pairs in HS: v(t) = 2 q Int_0^inf Re{H(f) e^(j 2 pi f t)} df,
# trapezoids between the points, H held at its first value below the first
# frequency and nil above the last. The peak is searched from t_from to t_to
# in steps of t_step.
proc model::impulse_peak {freqs hs q t_from t_to t_step} {
    if {[llength $freqs] < 3 || [llength $freqs] != [llength $hs]} {
        error "impulse_peak needs equal lists of at least three points"
    }
    if {!($t_step > 0) || !($t_to >= $t_from) || !($t_from > 0)} {
        error "impulse_peak needs 0 < t_from <= t_to and a positive step"
    }
    set prev -1
    foreach f $freqs h $hs {
        if {![is_number $f] || $f <= $prev} {
            error "frequencies must be numbers rising from above 0, got $f"
        }
        if {[llength $h] != 2 || ![is_number [lindex $h 0]] || ![is_number [lindex $h 1]]} {
            error "response is not a pair of numbers at $f Hz: '$h'"
        }
        set prev $f
    }
    set pi [expr {acos(-1)}]
    set best ""
    set n [expr {int(round(($t_to - $t_from) / $t_step))}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$t_from + $k * $t_step}]
        lassign [lindex $hs 0] r0 i0
        set w0 [expr {2 * $pi * [lindex $freqs 0] * $t}]
        set sum [expr {($r0 * sin($w0) - $i0 * (1.0 - cos($w0))) / (2 * $pi * $t)}]
        set pf ""
        foreach f $freqs h $hs {
            lassign $h r im
            set w [expr {2 * $pi * $f * $t}]
            set y [expr {$r * cos($w) - $im * sin($w)}]
            if {$pf ne ""} {
                set sum [expr {$sum + 0.5 * ($y + $py) * ($f - $pf)}]
            }
            set pf $f
            set py $y
        }
        set v [expr {2.0 * $q * $sum}]
        if {$best eq "" || $v > [lindex $best 0]} {
            set best [list $v $t]
        }
    }
    return $best
}

# Linear interpolation of y at x between the points (xs rising), the end
# segments carried on beyond the ends.
proc model::interp {xs ys x} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "interp needs two equal lists of at least two points"
    }
    for {set k 1} {$k < $n} {incr k} {
        if {[lindex $xs $k] <= [lindex $xs [expr {$k - 1}]]} {
            error "interp needs rising abscissae"
        }
    }
    for {set k 1} {$k < $n - 1} {incr k} {
        if {$x < [lindex $xs $k]} break
    }
    set x0 [lindex $xs [expr {$k - 1}]]; set x1 [lindex $xs $k]
    if {$x1 <= $x0} {
        error "interp needs rising abscissae"
    }
    set y0 [lindex $ys [expr {$k - 1}]]; set y1 [lindex $ys $k]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# A stage's static law y(x), from a sweep (x rising or falling): its
# incremental gain dy/dx between neighbours, against y's level, over the
# levels y_lo..y_hi, as its largest relative deviation from the gain at x_ref.
# Returns {deviation gain_at_ref}.
proc model::static_law_dev {xs ys x_ref y_lo y_hi} {
    set n [llength $xs]
    if {$n < 3 || $n != [llength $ys]} {
        error "a static law needs two equal lists of at least three points"
    }
    set refs {}
    set gains {}
    for {set k 1} {$k < $n} {incr k} {
        set x0 [lindex $xs [expr {$k - 1}]]; set x1 [lindex $xs $k]
        set y0 [lindex $ys [expr {$k - 1}]]; set y1 [lindex $ys $k]
        if {$x1 == $x0} {
            error "a static law needs distinct abscissae"
        }
        set gain [expr {($y1 - $y0) / ($x1 - $x0)}]
        # the gain at x_ref: the bracketing segment, or the mean of the two
        # that meet at x_ref when it is a point of the sweep
        if {($x_ref - $x0) * ($x_ref - $x1) <= 0} {
            lappend refs $gain
        }
        set y [expr {0.5 * ($y0 + $y1)}]
        if {$y >= $y_lo && $y <= $y_hi} {
            lappend gains $gain
        }
    }
    if {[llength $refs] == 0} {
        error "the sweep does not reach $x_ref"
    }
    set ref [expr {([tcl::mathop::+ {*}$refs]) / double([llength $refs])}]
    if {$ref == 0} {
        error "no gain at $x_ref"
    }
    if {[llength $gains] < 2} {
        error "fewer than two points between $y_lo and $y_hi"
    }
    set worst 0.0
    foreach gain $gains {
        set worst [expr {max($worst, abs($gain / $ref - 1.0))}]
    }
    return [list $worst $ref]
}
