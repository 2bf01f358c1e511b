foreach var {STA_LIB STA_ODB STA_SPEF STA_SDC STA_OUT} {
  if {![info exists ::env($var)] || ![file readable $::env($var)] && $var ne "STA_OUT"} {
    error "sta: $var is not set or not readable"
  }
}
# no STA_OUT unless every step passes
file delete -force $::env(STA_OUT)

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Every register is clocked through the gate, or the worst slack misses it.
set regs [all_registers]
set clocked [all_registers -clock [all_clocks]]
puts "registers: [llength $regs], clocked: [llength $clocked]"
if {[llength $regs] == 0 || [llength $clocked] != [llength $regs]} {
  error "sta: [llength $regs] registers, [llength $clocked] of them clocked"
}

# Every driver with a load has parasitics from the SPEF (a dangling output,
# such as an unused half-adder sum or tie output, has none to annotate).
sta::with_output_to_variable ann {
  report_parasitic_annotation -report_unannotated
}
puts $ann
if {![regexp {Found (\d+) unannotated drivers} $ann -> n_listed]} {
  error "sta: no parasitic annotation summary"
}
set n_unann 0
foreach line [split $ann \n] {
  if {![regexp {^ (\S+)$} $line -> name]} continue
  set pin [get_pins -quiet $name]
  if {[llength $pin] != 1} { error "sta: unannotated driver $name not found" }
  set net [get_nets -quiet -of_objects $pin]
  if {[llength $net] == 0} continue
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
               [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if {[llength $loads] > 0} {
    puts "unannotated driver with loads: $name"
    incr n_unann
  }
}
if {$n_unann != 0} { error "sta: $n_unann loaded drivers without parasitics" }

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -group_path_count 5 -digits 3
report_checks -path_delay min -format full_clock_expanded -group_path_count 5 -digits 3

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach s [list $setup $hold] {
  if {![string is double -strict $s] || abs($s) > 1e6} {
    error "sta: no constrained path (worst slack $s)"
  }
}
set antenna [check_antennas]
if {![string is integer -strict $antenna]} { error "sta: check_antennas gave $antenna" }

set f [open $::env(STA_OUT) w]
puts $f [format "setup_slack_ns = %.4f" $setup]
puts $f [format "hold_slack_ns = %.4f" $hold]
puts $f "antenna_nets = $antenna"
close $f
