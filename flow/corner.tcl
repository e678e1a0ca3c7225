# The routed controller at one corner, with that corner's Liberty alone and the flow's parasitics

set results $::env(ETAPRINT_RESULTS)
set reports $::env(ETAPRINT_REPORTS)
set corner $::env(ETAPRINT_CORNER)

read_liberty $::env(ETAPRINT_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(ETAPRINT_SDC)

# The SDC sets loads after the first read, and those are timed wrongly until the SPEF is read again.
read_spef $results/6_final.spef

proc figure {name value} {
  puts [format "%s = %.6g" $name $value]
}

# slack
# The timer gives seconds, and a huge slack where nothing is constrained.
foreach side {max min} name {setup_slack_ns hold_slack_ns} {
  set slack [sta::worst_slack_cmd $side]
  if {abs($slack) > 1e-3} {
    error "no constrained $side path at $corner"
  }
  figure $name [expr {$slack * 1e9}]
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $reports/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded > $reports/$corner.hold.rpt
check_setup -verbose > $reports/$corner.check_setup.rpt
if {[file size $reports/$corner.check_setup.rpt]} {
  error "check_setup found problems, see $reports/$corner.check_setup.rpt"
}

# cells without fill
set cells 0
set area 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  incr cells
  incr area [expr {[$master getWidth] * [$master getHeight]}]
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
figure cell_count $cells
figure area_um2 [expr {double($area) / $micron / $micron}]

# power over one start-up
read_vcd -scope startup_tb/dut $::env(ETAPRINT_VCD)
report_power > $reports/$corner.power.rpt
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
figure total_w $total
figure leakage_w $leakage
