read_db $::env(DWA_RESULTS)/6_final.odb
set block [ord::get_db_block]

# DETAILED-ROUTE DRC
drt::check_drc -output_file $::env(DWA_REPORTS)/final_drc.rpt -marker_name final_check
set category [$block findMarkerCategory final_check]
if {$category eq "NULL"} {
    error "check_drc left no marker category"
}
puts "drc_violations = [$category getMarkerCount]"

# ANTENNAS
set antenna_nets [check_antennas -report_file $::env(DWA_REPORTS)/final_antennas.rpt]
if {![string is integer -strict $antenna_nets]} {
    error "check_antennas returned '$antenna_nets'"
}
puts "antenna_violations = $antenna_nets"

# CELLS AND AREA
# Taps and fillers are left out of the cell count.
set cells 0
set cell_area 0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] ne "CORE"} {
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" [expr {$cell_area / double($micron * $micron)}]]
puts [format "die_area_um2 = %.1f" [expr {[$die dx] * [$die dy] / double($micron * $micron)}]]
