source [file join [file dirname [file normalize [info script]]] model_lib.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/model_sweep.tcl PARAMS OUTDIR PNG"
    exit 2
}
lassign $argv params outdir png
if {![file readable $params]} {
    puts stderr "model_sweep: cannot read $params (run the model bench at tt first)"
    exit 1
}
model::read_params $params
file mkdir $outdir [file dirname $png]

set leakages {0.1 1 3 10 30}
set charges {}
for {set q 1} {$q <= 50} {incr q} {
    lappend charges $q
}

set exe [file join $outdir tb_pulse.vvp]
model::compile tb_pulse $exe

set failures {}
set results [dict create]
foreach idet $leakages {
    foreach q $charges {
        set table [file join $outdir pulse_${idet}n_${q}f.dat]
        if {[catch {
            model::simulate $exe +params=$params +idet=[expr {$idet * 1e-9}] +q=[expr {$q * 1e-15}] +table=$table
            lassign [model::pulse_figures $table] peak tpeak
            if {![model::is_number $peak] || $peak <= 0} {
                error "peak $peak"
            }
            dict set results $idet $q [list $peak $tpeak]
        } message]} {
            lappend failures "$idet nA, $q fC: $message"
        }
        file delete $table
    }
}

# INL over each leakage's charges: residuals from the least-squares line, in %
# of the largest peak (meas::inl_percent gives the worst)
set out [open [file join $outdir sweep.dat] w]
puts $out "idet_na q_fc peak_mv gain_mv_fc tpeak_us inl_pct_fs"
set summary {}
dict for {idet points} $results {
    set qs [dict keys $points]
    set peaks [lmap q $qs {lindex [dict get $points $q] 0}]
    if {[llength $qs] < 3} {
        lappend failures "$idet nA: fewer than three pulses measured"
        continue
    }
    set inl [meas::inl_percent $qs $peaks]
    # the same on the lin bench's charges (benches/lin.sp), for the comparison
    set lin_qs {}; set lin_peaks {}
    foreach q $qs peak $peaks {
        if {$q in {1 2 5 10 20 30 40 50}} {
            lappend lin_qs $q; lappend lin_peaks $peak
        }
    }
    set inl8 [expr {[llength $lin_qs] >= 3 ? [format %.3f [meas::inl_percent $lin_qs $lin_peaks]] : "n/a"}]
    # the line itself, for each point's residual
    set n [llength $qs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $qs y $peaks {
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set full [tcl::mathfunc::max {*}$peaks]
    set gains {}
    foreach q $qs {
        lassign [dict get $points $q] peak tpeak
        set gain [expr {$peak * 1e3 / $q}]
        lappend gains $gain
        set residual [expr {100.0 * ($peak - ($offset + $slope * $q)) / $full}]
        puts $out [format "%g %g %.5f %.5f %.5f %.5f" $idet $q [expr {$peak * 1e3}] $gain [expr {$tpeak * 1e6}] $residual]
    }
    puts $out "\n"
    set g10 [expr {[dict exists $points 10] ? [lindex [dict get $points 10] 0] * 1e2 : "n/a"}]
    lappend summary [format "| %g | %s | %.4f | %.4f | %.4f | %.4f | %.3f | %s |" $idet [llength $qs] \
        [tcl::mathfunc::min {*}$gains] [tcl::mathfunc::max {*}$gains] $g10 [expr {$slope * 1e3}] $inl $inl8]
}
close $out

set f [open [file join $outdir summary.md] w]
puts $f "| I_DET (nA) | pulses | lowest gain (mV/fC) | highest gain (mV/fC) | gain at 10 fC (mV/fC) | slope (mV/fC) | INL (% FS) | INL on 1, 2, 5, 10, 20, 30, 40, 50 fC (% FS) |"
puts $f "|---|---|---|---|---|---|---|---|"
puts $f [join $summary \n]
puts $f ""
if {[llength $failures]} {
    puts $f "Failed pulses:"
    foreach line $failures {
        puts $f "- $line"
    }
} else {
    puts $f "Failed pulses: none."
}
close $f

# PLOT: gain and INL residual against charge, one line per leakage
set data [file join $outdir sweep.dat]
set script [file join $outdir sweep.gp]
set f [open $script w]
puts $f "set terminal pngcairo size 800,360 font ',9' noenhanced"
puts $f "set output '$png'"
puts $f "set multiplot layout 1,2 title \"Model (model/dogwood_fe.sv), parameters from the extracted core's block runs at tt\""
puts $f "set grid"
puts $f "set key bottom right"
puts $f "set xlabel 'charge (fC)'"
puts $f "set ylabel 'gain at OUT (mV/fC)'"
set plots {}
set index 0
foreach idet $leakages {
    if {[dict exists $results $idet]} {
        lappend plots "'$data' index $index using 2:4 with linespoints pt 7 ps 0.4 title '$idet nA'"
        incr index
    }
}
puts $f "plot [join $plots {, }]"
puts $f "set ylabel 'INL residual (% of full scale)'"
puts $f "set key top right"
set plots {}
set index 0
foreach idet $leakages {
    if {[dict exists $results $idet]} {
        lappend plots "'$data' index $index using 2:6 with linespoints pt 7 ps 0.4 title '$idet nA'"
        incr index
    }
}
puts $f "plot [join $plots {, }]"
puts $f "unset multiplot"
close $f
if {[catch {exec gnuplot $script} message]} {
    puts stderr "gnuplot: $message"
    exit 1
}

set f [open [file join $outdir summary.md] r]
puts [read $f]
close $f
puts "wrote $data, $png"
exit [expr {[llength $failures] > 0}]
