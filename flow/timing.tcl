# ---------------------------------------------------------------------------
# timing.tcl               Routed controller at one library corner
# ---------------------------------------------------------------------------

read_liberty $::env(BIST_LIB)
read_db      $::env(BIST_ODB)

set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)
read_spef $::env(BIST_SPEF)

# Unannotated drivers, leaving out pins with no net (the tree's dummy loads)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]

set block [ord::get_db_block]
set unannotated 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set term [$block findITerm $name]
  if { $term eq "NULL" } {
    set term [$block findBTerm $name]
  }
  if { $term eq "NULL" } {
    error "unannotated driver $name is not in the block"
  }
  set net [$term getNet]
  if { $net ne "NULL" } {
    puts "unannotated driver $name on [$net getName]"
    incr unannotated
  }
}

# Constraints as applied, read back for the derate
write_sdc -no_timestamp $::env(BIST_APPLIED_SDC)

# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getType] ne "CORE_SPACER" } {
    incr cells
  }
}

puts "bist_timing setup_slack_ns [worst_slack -max]"
puts "bist_timing hold_slack_ns [worst_slack -min]"
puts "bist_timing cell_count $cells"
puts "bist_timing unannotated $unannotated"
puts "bist_timing end"
