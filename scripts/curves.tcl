# tclsh scripts/curves.tcl [JOBS [PART]]: JOBS cores (2 unless given); PART
# "all" (the default) draws every curve, "modes" only the peaking-time modes'
# (pulse, ENC against C_det and I_DET, ballistic deficit), with their runs alone
# in the record.
source [file join [file dirname [info script]] .. meas measure.tcl]

set config  signoff/dogwood.toml
set out     build/curves
set doc     doc
set jobs    [expr {[llength $argv] ? [lindex $argv 0] : 2}]
set part    [expr {[llength $argv] > 1 ? [lindex $argv 1] : "all"}]
set corners {tt ss_cold ff_hot}
set cdets   {0.5p 1p 2p 3p 5p}
set idets   {0.1n 0.3n 1n 3n 10n 30n}
# the peaking-time modes (us), written as signoff prints them back in its
# labels and run folders; 1.0 is the default mode
set modes   {0.5 1.0 2.0}
# the detector's collection times for the ballistic deficit, from the benches'
# 10 ns
set tcolls  {10n 30n 100n 300n 1u}

proc fail {message} {
    puts stderr "curves: $message"
    exit 1
}

if {$part ni {all modes}} {
    fail "unknown part '$part': all or modes"
}
set all [expr {$part eq "all"}]

file mkdir $out
set record [open $out/curves.md w]
puts $record "# Datasheet curves\n\nWritten by scripts/curves.tcl ($part); each run below is `signoff sim` on the extracted core\n(the other blocks from their schematics).\n"

# One `signoff sim` run into its own folder; returns what it printed.
proc sim {name bench args} {
    global config out jobs record
    set command [list signoff sim $config $bench {*}$args --samples 0 -j $jobs --out $out/$name]
    puts "== $command"
    # a row missed at a corner it was not written for (main_typ away from tt)
    # makes the exit status 1; a run that broke says so or measured nothing
    if {[catch {exec {*}$command 2>@1} text]} {
        if {![regexp {\nNot a sign-off\.} $text] || [regexp -nocase {not measured|error|failed} $text]} {
            fail "$bench run failed:\n$text"
        }
    }
    puts $record "\n- `$command`"
    return $text
}

# The key of a run: its corner, then its --at values NAME=VALUE in the order of
# their names (signoff's own order, whatever the order they were asked in).
proc key {corner args} {
    return [string trim "$corner [join [lsort $args]]"]
}

# Figures of each run from `signoff sim`'s lines "BENCH CORNER [AT]: a=1, b=2":
# a dict keyed by [key CORNER AT...] (no AT without --at) of name/value dicts.
proc figures {text bench} {
    set runs [dict create]
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+)(?: (\[^:\]+))?: (.*)\$" $line -> corner at list]} {
            continue
        }
        set values [dict create]
        foreach item [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] || ![string is double -strict $value]} {
                fail "unparsed figure '$item' in: $line"
            }
            dict set values $name $value
        }
        dict set runs [key $corner {*}$at] $values
    }
    return $runs
}

proc figure {runs key name} {
    if {![dict exists $runs $key $name]} {
        fail "no figure $name for $key"
    }
    return [dict get $runs $key $name]
}

proc number {text} {
    # 0.5p -> 0.5, 30n -> 30: the value in the unit of its suffix
    if {![regexp {^([0-9.]+)[pnu]$} $text -> value]} {
        fail "unreadable sweep value $text"
    }
    return $value
}

proc nanoseconds {text} {
    # 300n -> 300, 1u -> 1000
    set scale [dict create p 1e-3 n 1 u 1e3]
    return [expr {[number $text] * [dict get $scale [string index $text end]]}]
}

# A run's folder: signoff names it by the corner and the run's --at values in
# the order of their names, NAME_VALUE each, joined by _.
proc run_dir {name bench corner args} {
    global out
    set dir $out/$name/spec/$bench/[join [list $corner {*}[string map {= _} [lsort $args]]] _]
    if {![file isdirectory $dir]} {
        fail "no run folder $dir"
    }
    return $dir
}

# A mode's label in keys and titles: 0.5 -> 0.5 us, 1.0 -> 1 us
proc mode_label {mode} {
    return "[format %g $mode] us"
}

proc write_data {path rows} {
    set f [open $path w]
    foreach row $rows {
        puts $f [join $row " "]
    }
    close $f
}

proc plot {png lines} {
    global out
    set script [file join $out [file rootname [file tail $png]].gp]
    set f [open $script w]
    puts $f "set terminal pngcairo noenhanced size 640,400 font ',10'"
    puts $f "set output '$png'"
    puts $f "set grid"
    puts $f [join $lines \n]
    close $f
    if {[catch {exec gnuplot $script} message]} {
        fail "gnuplot: $message"
    }
    puts "wrote $png"
}

set styles {tt {lc rgb '#1f77b4'} ss_cold {lc rgb '#2ca02c'} ff_hot {lc rgb '#d62728'}}
# the modes' colours, and the corners' dashes when the modes share a plot
set mode_styles {0.5 {lc rgb '#ff7f0e'} 1.0 {lc rgb '#1f77b4'} 2.0 {lc rgb '#9467bd'}}
set corner_dashes {tt {dt 1 lw 2 pt 7} ss_cold {dt 2 lw 1 pt 6} ff_hot {dt 3 lw 1 pt 4}}

# PULSE AT THE THREE CORNERS
if {$all} {
    sim pulse pulse --corner [join $corners ,]
    set series {}
    foreach c $corners {
        set table $out/pulse/spec/pulse/$c/pulse.dat
        if {![file readable $table]} { fail "no $table" }
        lappend series "'$table' every ::1 using (\$1*1e6):(\$2*1e3) with lines lw 2 [dict get $styles $c] title '$c'"
    }
    plot $doc/curve_pulse.png [list \
        "set title 'OUT for 10 fC at 1 nA, 2 pF load (extracted core)'" \
        "set xlabel 'time (us)'" "set ylabel 'OUT (mV)'" "set key top right" \
        "plot [join $series {, }]"]
}

# THE MODES' PULSES AND BALLISTIC DEFICIT, TT: 10 fC at 1 nA in each mode,
# collected as a rectangular current over each time tcoll; the 10 ns runs are
# the pulse bench's own and draw the modes' pulses
set runs [figures [sim pulse_tcoll pulse --corner tt --at tsel=[join $modes ,] --at tcoll=[join $tcolls ,]] pulse]
set series {}
puts $record "\n10 fC at 1 nA, tcoll 10 ns, tt:\n\n| mode | tpeak (us) | gain (mV/fC) | baseline (mV) |\n|---|---|---|---|"
foreach m $modes {
    set k [key tt tsel=$m tcoll=[lindex $tcolls 0]]
    puts $record "| [mode_label $m] | [format %.4f [figure $runs $k tpeak_us]] | [format %.4f [figure $runs $k gain_mv_fc]] | [format %.2f [figure $runs $k baseline_mv]] |"
    set table [run_dir pulse_tcoll pulse tt tsel=$m tcoll=[lindex $tcolls 0]]/pulse.dat
    if {![file readable $table]} { fail "no $table" }
    # time from the charge's arrival, the marker's rising edge
    set t [meas::read_table $table]
    set t0 [meas::edge [meas::column $t time] [meas::column $t v(mark)] rise]
    lappend series "'$table' every ::1 using ((\$1-$t0)*1e6):(\$2*1e3) with lines lw 2 [dict get $mode_styles $m] title '[mode_label $m] peaking'"
}
plot $doc/curve_pulse_modes.png [list \
    "set title 'OUT for 10 fC at 1 nA by peaking-time mode, tt, 2 pF load (extracted core)'" \
    "set xlabel 'time from the charge (us)'" "set ylabel 'OUT (mV)'" "set key top right" "set xrange \[-0.5:6\]" \
    "plot [join $series {, }]"]

set rows {}
puts $record "\nBallistic deficit, 1 - gain(T)/gain(10 ns), 10 fC at 1 nA, tt:\n\n| mode | T (ns) | gain (mV/fC) | deficit (%) |\n|---|---|---|---|"
foreach tc $tcolls {
    set row [list [nanoseconds $tc]]
    foreach m $modes {
        set g0 [figure $runs [key tt tsel=$m tcoll=[lindex $tcolls 0]] gain_mv_fc]
        set g [figure $runs [key tt tsel=$m tcoll=$tc] gain_mv_fc]
        lappend row [expr {100.0 * (1.0 - $g / $g0)}]
    }
    lappend rows $row
}
foreach m $modes {
    set i [expr {[lsearch $modes $m] + 1}]
    foreach tc $tcolls row $rows {
        set g [figure $runs [key tt tsel=$m tcoll=$tc] gain_mv_fc]
        puts $record "| [mode_label $m] | [format %g [lindex $row 0]] | [format %.4f $g] | [format %.2f [lindex $row $i]] |"
    }
}
write_data $out/ballistic_modes.txt $rows
set series {}
set i 2
foreach m $modes {
    lappend series "'$out/ballistic_modes.txt' using 1:$i with linespoints lw 2 pt 7 [dict get $mode_styles $m] title '[mode_label $m] peaking'"
    incr i
}
plot $doc/curve_ballistic_modes.png [list \
    "set title 'Ballistic deficit for 10 fC at 1 nA, rectangular current over T, tt (extracted core)'" \
    "set logscale x" "set xlabel 'collection time T (ns)'" "set ylabel '1 - gain(T)/gain(10 ns) (%)'" \
    "set key top left" \
    "plot [join $series {, }]"]

# ENC AGAINST DETECTOR CAPACITANCE AND AGAINST LEAKAGE, each mode at the
# three corners (the channel's rows at 0.5 and 2 us ran there with the sweep in
# any case); the 1 us mode's curves and the modes' curves from the same runs
foreach {name param values unit label} [list cdet cdet $cdets pF "detector capacitance (pF), I_DET 1 nA" \
                                             idet idet $idets nA "detector leakage (nA), C_det 2 pF"] {
    set runs [figures [sim enc_$name enc --corner [join $corners ,] --at $param=[join $values ,] --at tsel=[join $modes ,]] enc]
    set extra [expr {$name eq "idet" ? "set logscale x" : "set xrange \[0:*\]"}]
    if {$all} {
        set series {}
        puts $record "\n| $param |[join $corners { |}] |\n|---|---|---|---|"
        set rows {}
        foreach v $values {
            set row [list [number $v]]
            foreach c $corners {
                lappend row [figure $runs [key $c $param=$v tsel=1.0] enc_e]
            }
            lappend rows $row
            puts $record "| $v | [join [lrange $row 1 end] { | }] |"
        }
        write_data $out/enc_$name.txt $rows
        set i 2
        foreach c $corners {
            lappend series "'$out/enc_$name.txt' using 1:$i with linespoints lw 2 pt 7 [dict get $styles $c] title '$c'"
            incr i
        }
        plot $doc/curve_enc_$name.png [list \
            "set title 'ENC at OUT, 1 us peaking (.noise, extracted core)'" \
            "set xlabel '$label'" "set ylabel 'ENC (e- rms)'" $extra "set key top left" \
            "plot [join $series {, }]"]
    }

    # the modes: a column for each mode and corner
    puts $record "\nENC (e- rms) by mode against $param ($unit):\n\n| mode | $param | [join $corners { | }] |\n|---|---|---|---|---|"
    set rows {}
    foreach v $values {
        set row [list [number $v]]
        foreach m $modes {
            foreach c $corners {
                lappend row [figure $runs [key $c $param=$v tsel=$m] enc_e]
            }
        }
        lappend rows $row
    }
    foreach m $modes {
        set first [expr {1 + [lsearch $modes $m] * [llength $corners]}]
        foreach v $values row $rows {
            puts $record "| [mode_label $m] | $v | [join [lrange $row $first [expr {$first + [llength $corners] - 1}]] { | }] |"
        }
    }
    write_data $out/enc_${name}_modes.txt $rows
    set series {}
    set i 2
    foreach m $modes {
        foreach c $corners {
            lappend series "'$out/enc_${name}_modes.txt' using 1:$i with linespoints [dict get $mode_styles $m] [dict get $corner_dashes $c] title '[mode_label $m] $c'"
            incr i
        }
    }
    plot $doc/curve_enc_${name}_modes.png [list \
        "set title 'ENC at OUT by peaking-time mode (.noise, extracted core)'" \
        "set xlabel '$label'" "set ylabel 'ENC (e- rms)'" $extra "set key outside right top" \
        "plot [join $series {, }]"]
}

if {!$all} {
    close $record
    puts "wrote $out/curves.md"
    exit 0
}

# GAIN AND INL AGAINST CHARGE, TT
sim lin lin --corner tt
set dir $out/lin/spec/lin/tt
set par [dict create]
set f [open $dir/run.par]
foreach line [split [read $f] \n] {
    if {[llength $line] == 2} { dict set par {*}$line }
}
close $f
set by_leak [dict create]
for {set k 1} {$k <= [dict get $par runs]} {incr k} {
    set t [meas::read_table $dir/lin_$k.dat]
    set ts [meas::column $t time]
    set t0 [meas::edge $ts [meas::column $t v(mark)] rise]
    lassign [meas::pulse_peak $ts [meas::column $t v(out)] $t0 5e-6] amplitude
    set idet [format %g [expr {[dict get $par idet_$k] * 1e9}]]
    dict lappend by_leak $idet [list [expr {[dict get $par charge_$k] * 1e15}] $amplitude]
}
set series_g {}
set series_r {}
set i 0
set header 0
dict for {idet points} $by_leak {
    set qs {}; set as {}
    foreach p $points { lappend qs [lindex $p 0]; lappend as [lindex $p 1] }
    if {!$header} {
        puts $record "\n| I_DET (nA) | gain at [join [lmap q $qs {format %g $q}] {, }] fC (mV/fC) | INL (% FS) |\n|---|---|---|"
        set header 1
    }
    set residuals [lindex [meas::inl_fit $qs $as] 2]
    set rows {}
    set gains {}
    foreach q $qs a $as r $residuals {
        lappend rows [list $q [expr {$a * 1e3 / $q}] $r]
        lappend gains [format %.3f [expr {$a * 1e3 / $q}]]
    }
    set file $out/lin_[string map {. p} $idet]n.txt
    write_data $file $rows
    incr i
    lappend series_g "'$file' using 1:2 with linespoints lw 2 pt 7 lc $i title '$idet nA'"
    lappend series_r "'$file' using 1:3 with linespoints lw 2 pt 7 lc $i title '$idet nA'"
    puts $record "| $idet | [join $gains {, }] | [format %.3f [meas::inl_percent $qs $as]] |"
}
plot $doc/curve_gain_inl.png [list \
    "set multiplot layout 1,2 title 'Gain and residual from the best line, tt (extracted core)'" \
    "set logscale x" "set xlabel 'charge (fC)'" "set ylabel 'peak gain (mV/fC)'" "set key bottom left" \
    "plot [join $series_g {, }]" \
    "set ylabel 'residual (% of full scale)'" "set key top right" \
    "plot [join $series_r {, }]" \
    "unset multiplot"]

# GAIN SHIFT AGAINST LEAKAGE
set runs [figures [sim leak leak --corner [join $corners ,]] leak]
set rows {}
puts $record "\n| I_DET (nA) |[join $corners { |}] |\n|---|---|---|---|"
foreach {tag idet} {0p1 0.1 1 1 10 10 30 30} {
    set row [list $idet]
    foreach c $corners {
        set g [figure $runs $c gain_mv_fc_${tag}n]
        set g1 [figure $runs $c gain_mv_fc_1n]
        lappend row [expr {100.0 * ($g / $g1 - 1.0)}]
    }
    lappend rows $row
    puts $record "| $idet | [join [lmap x [lrange $row 1 end] {format %+.3f%% $x}] { | }] |"
}
write_data $out/gain_shift.txt $rows
set series {}
set i 2
foreach c $corners {
    lappend series "'$out/gain_shift.txt' using 1:$i with linespoints lw 2 pt 7 [dict get $styles $c] title '$c'"
    incr i
}
plot $doc/curve_gain_shift.png [list \
    "set title 'Peak gain for 10 fC against leakage, from 1 nA (extracted core)'" \
    "set logscale x" "set xlabel 'I_DET (nA)'" "set ylabel 'gain change (%)'" "set key bottom left" \
    "plot [join $series {, }]"]

# WAKE-UP, TT (the bench releases power-down at 5 us)
sim wake wake --corner tt
set table $out/wake/spec/wake/tt/wake.dat
if {![file readable $table]} { fail "no $table" }
plot $doc/curve_wake.png [list \
    "set title 'Wake-up at tt: power-down released at 0, 10 fC pulses (extracted core)'" \
    "set xlabel 'time from release (us)'" "set ylabel 'OUT (mV)'" "set key center right" "set xrange \[-5:300\]" \
    "set y2label 'DVDD logic (V)'" "set y2tics" "set ytics nomirror" \
    "plot '$table' every ::1 using (\$1*1e6-5):(\$3*1e3) with lines lw 3 lc rgb '#bbbbbb' title 'always-on channel', \
          '' every ::1 using (\$1*1e6-5):(\$2*1e3) with lines lw 1 lc rgb '#1f77b4' title 'OUT', \
          '' every ::1 using (\$1*1e6-5):5 axes x1y2 with lines lc rgb '#9467bd' title 'PD', \
          '' every ::1 using (\$1*1e6-5):7 axes x1y2 with lines lc rgb '#2ca02c' title 'CFRST', \
          '' every ::1 using (\$1*1e6-5):6 axes x1y2 with lines lc rgb '#d62728' title 'READY'"]

close $record
puts "wrote $out/curves.md"
