# ------------------------------------------------------------------------
# corner_sta.tcl   one-corner timing, area and power of the routed logic
# ------------------------------------------------------------------------

# The bench sets FLOW_RESULTS, FLOW_LIB, FLOW_SDC and FLOW_POWER (0 or 1).
foreach name {FLOW_RESULTS FLOW_LIB FLOW_SDC FLOW_POWER} {
    if {![info exists ::env($name)]} {
        puts stderr "corner_sta.tcl: $name is not set"
        exit 1
    }
}

# Line buffering keeps the headings in order with the reports.
fconfigure stdout -buffering line

# ---------------------------------------------------------------- design
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# ---------------------------------------------------------------- timing
puts "==== setup"
report_worst_slack -max -digits 3
puts "==== hold"
report_worst_slack -min -digits 3
puts "==== setup paths"
report_checks -path_delay max -group_path_count 5 -format end
puts "==== hold paths"
report_checks -path_delay min -group_path_count 5 -format end
puts "==== worst setup path"
report_checks -path_delay max -fields {slew cap fanout}
puts "==== worst hold path"
report_checks -path_delay min -fields {slew cap fanout}

# ---------------------------------------------------------------- area
# Tap and fill cells are left out of the logic's count and area.
set cells 0
set area 0.0
set block [ord::get_db_block]
set units [expr {double([$block getDbUnitsPerMicron])}]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE" || [$master isFiller]} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / ($units * $units)}]
}
puts "==== area"
puts [format "logic cells %d" $cells]
puts [format "logic area %.1f um2" $area]

# ---------------------------------------------------------------- power
# Power is estimated at the wide gear's feedback rate of 100 MHz with an
# activity of 0.1 at every input, propagated through the registers.
if {$::env(FLOW_POWER)} {
    create_clock -name clk_fb -period 10.0 [get_ports clk_fb]
    set_propagated_clock [all_clocks]
    set_power_activity -input -activity 0.1
    puts "==== power"
    report_power -digits 4
}
