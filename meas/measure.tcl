# Measurements on ngspice wrdata tables: ENC, pulse peaks, INL, spreads, settling, loop gain.

namespace eval meas {
    variable q_e 1.602176634e-19
}

# TABLES

# A table is a dict: column name -> list of numbers. The file holds a header
# line of column names (wrdata with wr_vecnames and wr_singlescale) and rows of
# numbers; lines starting with # are comments.
proc meas::read_table {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f

    set names {}
    set rows {}
    set line_no 0
    foreach line [split $text \n] {
        incr line_no
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$names eq ""} {
            set names $line
            foreach name $names {
                if {[string is double -strict $name]} {
                    error "$path: no header line of column names"
                }
            }
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "$path:$line_no: [llength $line] fields, header has [llength $names]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path:$line_no: not a number: $value"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows of data"
    }

    set table [dict create]
    set index 0
    foreach name $names {
        set column {}
        foreach row $rows {
            lappend column [expr {double([lindex $row $index])}]
        }
        dict set table $name $column
        incr index
    }
    return $table
}

# "name value" lines, as a run.par or a model.par holds them, as a dict.
proc meas::read_pairs {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path r]
    set pairs [dict create]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $f
            error "$path: bad line: $line"
        }
        dict set pairs [lindex $line 0] [lindex $line 1]
    }
    close $f
    return $pairs
}

proc meas::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# INTEGRALS

proc meas::trapz {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "trapz needs two equal lists of at least two points"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set dx [expr {[lindex $xs $i] - [lindex $xs [expr {$i - 1}]]}]
        if {$dx <= 0} {
            error "abscissa not increasing at point $i"
        }
        set sum [expr {$sum + 0.5 * $dx * ([lindex $ys $i] + [lindex $ys [expr {$i - 1}]])}]
    }
    return $sum
}

# RMS of a noise density (V/rtHz) over its frequency points.
proc meas::rms_from_density {freqs densities} {
    set power {}
    foreach d $densities {
        if {$d < 0} {
            error "negative noise density $d"
        }
        lappend power [expr {$d * $d}]
    }
    return [expr {sqrt([trapz $freqs $power])}]
}

# ENC in electrons: output rms over the gain per electron.
proc meas::enc {rms_v volts_per_electron} {
    if {$volts_per_electron <= 0} {
        error "gain per electron must be positive, got $volts_per_electron"
    }
    return [expr {$rms_v / $volts_per_electron}]
}

# ENC with the reset's two copies carrying full shot noise: the continuous-reset
# theory gives M1 about `ratio` (0.96) of the detector's share in amplitude
# and M2 the same scale; the kit's weakly inverted pfet gives less in .noise.
# Shares are the .noise groups in e- rms.
proc meas::enc_full_shot {enc detector m1 m2 {ratio 0.96}} {
    foreach {name value} [list ENC $enc detector $detector M1 $m1] {
        if {$value <= 0} {
            error "$name share must be positive, got $value"
        }
    }
    if {$m2 < 0} {
        error "M2 share must not be negative, got $m2"
    }
    set scale [expr {$ratio * $detector / $m1}]
    return [expr {sqrt($enc ** 2 + ($scale ** 2 - 1.0) * ($m1 ** 2 + $m2 ** 2))}]
}

# PULSES

proc meas::mean_between {ts vs t1 t2} {
    set sum 0.0
    set n 0
    foreach t $ts v $vs {
        if {$t >= $t1 && $t < $t2} {
            set sum [expr {$sum + $v}]
            incr n
        }
    }
    if {$n == 0} {
        error "no samples between $t1 and $t2"
    }
    return [expr {$sum / $n}]
}

# The edge time of a marker or logic waveform: first crossing of its mid level
# after t_from. A waveform that swings less than min_swing has no edge.
proc meas::edge {ts vs {direction rise} {t_from -1e99} {min_swing 0.5}} {
    set lo [tcl::mathfunc::min {*}$vs]
    set hi [tcl::mathfunc::max {*}$vs]
    if {$hi - $lo <= 0} {
        error "marker never moves"
    }
    if {$hi - $lo < $min_swing} {
        error [format "marker swings only %.3g V" [expr {$hi - $lo}]]
    }
    set mid [expr {0.5 * ($lo + $hi)}]
    set prev_t ""
    foreach t $ts v $vs {
        if {$t < $t_from} {
            continue
        }
        if {$prev_t ne ""} {
            set up [expr {$prev_v < $mid && $v >= $mid}]
            set down [expr {$prev_v > $mid && $v <= $mid}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$prev_t + ($mid - $prev_v) * ($t - $prev_t) / ($v - $prev_v)}]
            }
        }
        set prev_t $t
        set prev_v $v
    }
    error "no $direction edge of the marker after $t_from"
}

# Peak of a pulse that starts at t0, within the window t0..t0+span. Returns
# {amplitude time_from_t0 baseline}; the amplitude is signed (the largest
# excursion from the baseline, which is the mean over the 'before' seconds
# ahead of t0), refined by a parabola through the three samples at the extremum.
proc meas::pulse_peak {ts vs t0 span {before 0.5e-6}} {
    set baseline [mean_between $ts $vs [expr {$t0 - $before}] $t0]
    set best -1
    set best_dev 0.0
    set i 0
    foreach t $ts v $vs {
        if {$t > $t0 && $t <= $t0 + $span} {
            set dev [expr {$v - $baseline}]
            if {abs($dev) > abs($best_dev)} {
                set best_dev $dev
                set best $i
            }
        }
        incr i
    }
    if {$best < 1 || $best >= [llength $ts] - 1} {
        error "no interior extremum after $t0"
    }
    set t1 [lindex $ts [expr {$best - 1}]]
    set t2 [lindex $ts $best]
    set t3 [lindex $ts [expr {$best + 1}]]
    set y1 [lindex $vs [expr {$best - 1}]]
    set y2 [lindex $vs $best]
    set y3 [lindex $vs [expr {$best + 1}]]
    set denom [expr {($t1 - $t2) * ($t1 - $t3) * ($t2 - $t3)}]
    set a [expr {($t3 * ($y2 - $y1) + $t2 * ($y1 - $y3) + $t1 * ($y3 - $y2)) / $denom}]
    set b [expr {($t3 * $t3 * ($y1 - $y2) + $t2 * $t2 * ($y3 - $y1) + $t1 * $t1 * ($y2 - $y3)) / $denom}]
    set c [expr {$y2 - $a * $t2 * $t2 - $b * $t2}]
    if {$a != 0 && ($best_dev > 0) == ($a < 0)} {
        set tp [expr {-$b / (2.0 * $a)}]
        if {$tp < $t1 || $tp > $t3} {
            set tp $t2
            set yp $y2
        } else {
            set yp [expr {$a * $tp * $tp + $b * $tp + $c}]
        }
    } else {
        set tp $t2
        set yp $y2
    }
    return [list [expr {$yp - $baseline}] [expr {$tp - $t0}] $baseline]
}

# Largest deviation |v - ref| over t1..t2, skipping the windows given as
# {start end} pairs.
proc meas::max_deviation {ts vs ref t1 t2 {skip {}}} {
    set worst -1.0
    foreach t $ts v $vs {
        if {$t < $t1 || $t > $t2} {
            continue
        }
        set skipped 0
        foreach window $skip {
            lassign $window s e
            if {$t >= $s && $t <= $e} {
                set skipped 1
                break
            }
        }
        if {$skipped} {
            continue
        }
        set dev [expr {abs(double($v) - $ref)}]
        if {$dev > $worst} {
            set worst $dev
        }
    }
    if {$worst < 0} {
        error "no samples between $t1 and $t2"
    }
    return $worst
}

# Time after t_start from which v stays within tol of ref to the end of the
# record. A record whose last sample is outside the band has not settled.
proc meas::settle_time {ts vs ref tol t_start} {
    set last_out ""
    set seen 0
    foreach t $ts v $vs {
        if {$t < $t_start} {
            continue
        }
        set seen 1
        if {abs($v - $ref) > $tol} {
            set last_out $t
        }
    }
    if {!$seen} {
        error "no samples after $t_start"
    }
    if {$last_out eq ""} {
        return 0.0
    }
    if {$last_out == [lindex $ts end]} {
        return -code error -errorcode {MEAS UNSETTLED} "not settled within $tol of $ref by the end of the record"
    }
    return [expr {$last_out - $t_start}]
}

# Time from the extremum after t_from until v has come back to 1/e of its
# excursion from the baseline: the time constant of an exponential decay.
proc meas::decay_time {ts vs t_from baseline} {
    set peak_i -1
    set peak_dev 0.0
    set i 0
    foreach t $ts v $vs {
        if {$t >= $t_from && abs($v - $baseline) > abs($peak_dev)} {
            set peak_dev [expr {$v - $baseline}]
            set peak_i $i
        }
        incr i
    }
    if {$peak_i < 0 || $peak_dev == 0} {
        error "no excursion after $t_from"
    }
    set target [expr {$peak_dev / exp(1)}]
    set t_peak [lindex $ts $peak_i]
    for {set i [expr {$peak_i + 1}]} {$i < [llength $ts]} {incr i} {
        set dev [expr {[lindex $vs $i] - $baseline}]
        if {abs($dev) <= abs($target)} {
            set t1 [lindex $ts [expr {$i - 1}]]
            set d1 [expr {[lindex $vs [expr {$i - 1}]] - $baseline}]
            set t2 [lindex $ts $i]
            set tc [expr {$t1 + ($target - $d1) * ($t2 - $t1) / ($dev - $d1)}]
            return [expr {$tc - $t_peak}]
        }
    }
    error "no decay to 1/e of the peak by the end of the record"
}

# LINEARITY AND SPREADS

# Least-squares straight line through (charge, amplitude): returns
# {slope offset residuals}, each residual y - (offset + slope x) in percent of
# the largest amplitude, in the order of the points.
proc meas::inl_fit {charges amplitudes} {
    set n [llength $charges]
    if {$n != [llength $amplitudes] || $n < 3} {
        error "INL needs at least three (charge, amplitude) pairs"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $charges y $amplitudes {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det == 0} {
        error "INL needs at least two distinct charges"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $det}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    if {$slope <= 0} {
        error "amplitude falls with charge (slope $slope): wrong polarity"
    }
    set full_scale [tcl::mathfunc::max {*}$amplitudes]
    set residuals {}
    foreach x $charges y $amplitudes {
        lappend residuals [expr {100.0 * ($y - ($offset + $slope * $x)) / $full_scale}]
    }
    return [list $slope $offset $residuals]
}

# Integral nonlinearity in percent of full scale: largest residual from the
# least-squares straight line through (charge, amplitude), over the largest
# amplitude.
proc meas::inl_percent {charges amplitudes} {
    set worst 0.0
    foreach r [lindex [inl_fit $charges $amplitudes] 2] {
        set worst [expr {max($worst, abs($r))}]
    }
    return $worst
}

# Spread (max - min) of a list, in percent of a reference value.
proc meas::spread_percent {values reference} {
    if {[llength $values] < 2} {
        error "a spread needs at least two values"
    }
    if {$reference == 0} {
        error "zero reference"
    }
    set hi [tcl::mathfunc::max {*}$values]
    set lo [tcl::mathfunc::min {*}$values]
    return [expr {100.0 * ($hi - $lo) / abs($reference)}]
}

proc meas::worst {values} {
    if {[llength $values] == 0} {
        error "nothing to pick the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# The least room, sample by sample, between a level and the top of its swing
# at the same instant (positive while the level stays under its top).
proc meas::least_headroom {tops levels} {
    if {[llength $tops] == 0} {
        error "no samples for a headroom"
    }
    if {[llength $tops] != [llength $levels]} {
        error "[llength $tops] tops against [llength $levels] levels"
    }
    set least 1e99
    foreach top $tops level $levels {
        set least [expr {min($least, $top - $level)}]
    }
    return $least
}

# LOOP GAIN

# Complex numbers are {re im} pairs.
proc meas::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc meas::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br) * $br + double($bi) * $bi}]
    if {$d == 0} {
        error "complex division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc meas::cadd {args} {
    set re 0.0
    set im 0.0
    foreach z $args {
        set re [expr {$re + [lindex $z 0]}]
        set im [expr {$im + [lindex $z 1]}]
    }
    return [list $re $im]
}

proc meas::cscale {k z} {
    return [list [expr {$k * [lindex $z 0]}] [expr {$k * [lindex $z 1]}]]
}

# Loop gain from a Tian probe. The probe is a voltage source from node x
# (driven by the amplifier) to node y (the loop's load), v(y) - v(x) = Vs, and
# a current source pushing Is into node x. Run 1 has Vs = 1, Is = 0; run 2 has
# Vs = 0, Is = 1. v is v(x) and i the current from x to y in each run.
# T is positive at low frequency for negative feedback.
proc meas::tian_loop_gain {v1 i1 v2 i2} {
    set a [cscale -1 $v1]
    set c [cscale -1 $v2]
    set cross [cadd [cmul $i1 $c] [cscale -1 [cmul $a $i2]]]
    set d [cadd [cscale 2 $cross] $a $i2]
    set inner [cadd {1 0} [cscale -1 [cdiv {1 0} $d]]]
    return [cscale -1 [cdiv {1 0} $inner]]
}

# Unity-gain frequency and phase margin in degrees from loop-gain points
# (freqs ascending, gains as {re im}). The phase is unwrapped from the lowest
# frequency, where it must lie within 90 degrees of zero.
proc meas::phase_margin {freqs gains} {
    if {[llength $freqs] != [llength $gains] || [llength $freqs] < 2} {
        error "phase margin needs equal lists of frequencies and gains"
    }
    set pi [expr {acos(-1)}]
    set phases {}
    set prev ""
    foreach g $gains {
        set p [expr {atan2([lindex $g 1], [lindex $g 0]) * 180.0 / $pi}]
        if {$prev ne ""} {
            while {$p - $prev > 180} { set p [expr {$p - 360}] }
            while {$p - $prev < -180} { set p [expr {$p + 360}] }
        }
        lappend phases $p
        set prev $p
    }
    set m0 [expr {hypot([lindex $gains 0 0], [lindex $gains 0 1])}]
    if {abs([lindex $phases 0]) > 90} {
        error "loop gain at the lowest frequency is not negative feedback (phase [lindex $phases 0])"
    }
    if {$m0 <= 1} {
        error "loop gain below 1 at the lowest frequency"
    }
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set g [lindex $gains $i]
        set m [expr {hypot([lindex $g 0], [lindex $g 1])}]
        set gp [lindex $gains [expr {$i - 1}]]
        set mp [expr {hypot([lindex $gp 0], [lindex $gp 1])}]
        if {$mp > 1 && $m <= 1} {
            set f1 [lindex $freqs [expr {$i - 1}]]
            set f2 [lindex $freqs $i]
            set u [expr {log($mp) / (log($mp) - log($m))}]
            set fc [expr {exp(log($f1) + $u * (log($f2) - log($f1)))}]
            set p1 [lindex $phases [expr {$i - 1}]]
            set p2 [lindex $phases $i]
            set pc [expr {$p1 + $u * ($p2 - $p1)}]
            return [list $fc [expr {180.0 + $pc}]]
        }
    }
    error "loop gain never falls through 1"
}

# NOISE GROUPS OF THE DRAWN CORE

# The extracted core numbers its devices, so each is placed in a noise group
# by what it connects to: MIN by its gate on IN, the reset switch by its gate
# on CFRST and RSW as the core's only resistor, a reset PMOS by a channel end
# on IN (M1) or SHIN (M2), or through its stack's middle node to one of those.
# Returns a dict of lower-case device name -> group; dummies get none.
proc meas::core_groups {path {cell fe_core}} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text { } text

    set inside 0
    set found 0
    set pfets {}
    set groups [dict create]
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            break
        }
        if {![string match x* [lindex $words 0]]} {
            continue
        }
        set name [lindex $words 0]
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        set nodes [lrange $words 1 [expr {[lsearch $words $model] - 1}]]
        switch -glob -- $model {
            sky130_fd_pr__nfet_01v8_lvt {
                if {[lindex $nodes 1] eq "in"} {
                    dict set groups $name min
                }
            }
            sky130_fd_pr__nfet_01v8 {
                if {[lindex $nodes 1] eq "cfrst"} {
                    dict set groups $name swf_rsw
                }
            }
            sky130_fd_pr__res_* {
                dict set groups $name swf_rsw
            }
            sky130_fd_pr__pfet_01v8 {
                lappend pfets $name [list [lindex $nodes 0] [lindex $nodes 2]]
            }
        }
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }

    # channel ends first, then the middle nodes of the stacks
    set middle [dict create]
    foreach {name ends} $pfets {
        if {"in" in $ends} {
            dict set groups $name m1
        } elseif {"shin" in $ends} {
            dict set groups $name m2
        }
        if {[dict exists $groups $name]} {
            foreach node $ends {
                if {$node ni {in shin csaout}} {
                    dict set middle $node [dict get $groups $name]
                }
            }
        }
    }
    foreach {name ends} $pfets {
        if {[dict exists $groups $name]} {
            continue
        }
        foreach node $ends {
            if {[dict exists $middle $node]} {
                dict set groups $name [dict get $middle $node]
            }
        }
    }
    foreach group {min m1 m2 swf_rsw} {
        if {$group ni [dict values $groups]} {
            error "$path: no device of $cell is $group"
        }
    }
    return $groups
}

# OUTPUT

proc meas::say {name value} {
    puts [format "%s = %.6g" $name $value]
}
