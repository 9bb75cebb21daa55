# Nagsteer sequencer routed checks

read_db $::env(CHECK_ODB)

# Run the router's design-rule check on the final layout
drt::check_drc -output_file $::env(CHECK_DRC_REPORT)
set report [open $::env(CHECK_DRC_REPORT)]
set violations [regexp -all -line {^\s*violation type} [read $report]]
close $report
puts "drc_violations = $violations"

# Count the cells on CLK itself, which keep toggling in power-down
set clocked 0
foreach iterm [[[ord::get_db_block] findNet clk] getITerms] {
    incr clocked
    puts "clocked in power-down: [[$iterm getInst] getName] ([[[$iterm getInst] getMaster] getName])"
}
puts "pd_clocked_cells = $clocked"
