if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/plot_pulse.tcl TABLE PNG \[TITLE\]"
    exit 2
}
lassign $argv table png title
if {$title eq ""} {
    set title "OUT for 10 fC at 1 nA"
}
if {![file readable $table]} {
    puts stderr "cannot read $table"
    exit 1
}
file mkdir [file dirname $png]

set script [file rootname $png].gp
set f [open $script w]
puts $f "set terminal pngcairo size 640,400 font ',10'"
puts $f "set output '$png'"
puts $f "set title '$title'"
puts $f "set xlabel 'time (us)'"
puts $f "set ylabel 'OUT (mV)'"
puts $f "set grid"
puts $f "unset key"
puts $f "plot '$table' every ::1 using (\$1*1e6):(\$2*1e3) with lines lw 2"
close $f

if {[catch {exec gnuplot $script} message]} {
    puts stderr "gnuplot: $message"
    exit 1
}
puts "wrote $png"
