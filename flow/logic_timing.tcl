read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# The kit's extraction rules are nominal only. Capacitance is scaled by 1.12 at the slow corner
# and by 0.88 at the fast one, for maximum and minimum RC.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
set spef $::env(TIMING_SPEF)
write_spef $spef.nominal
set scale [dict get {slow 1.12 fast 0.88} $::env(TIMING_CORNER)]
set in [open $spef.nominal]
set text [read $in]
close $in
if {[regsub {\*C_UNIT 1 PF} $text "*C_UNIT $scale PF" text] != 1} {
  puts stderr "Error: no *C_UNIT 1 PF line in $spef.nominal"
  exit 1
}
set out [open $spef w]
puts -nonewline $out $text
close $out
read_spef $spef

# annotation and constraints
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set missing {}
foreach line [split $annotation "\n"] {
  set pin [string trim $line]
  if {$pin eq "" || [string match "Found *" $pin]} continue
  # CTS's dummy loads drive no net, so their outputs need no parasitics.
  set terminal [[ord::get_db_block] findITerm $pin]
  if {$terminal eq "NULL" || [$terminal getNet] ne "NULL"} { lappend missing $pin }
}
if {![regexp {Found \d+ unannotated drivers} $annotation] || [llength $missing] > 0} {
  puts stderr "Error: nets without extracted parasitics at $missing"
  exit 1
}
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts $problems
  puts stderr "Error: check_setup reports unconstrained or unclocked paths"
  exit 1
}

# paths
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

foreach {name side} {setup_slack_ns max hold_slack_ns min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "Error: no $side path was timed"
    exit 1
  }
  puts [format "%s = %.3f" $name $slack]
}
