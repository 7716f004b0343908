# Antenna check and cell count of the routed cal_sar

read_db $::env(CAL_SAR_ODB)

proc figure {name value} {
    puts "FIGURE $name $value"
}

figure antenna_nets [check_antennas]

# Logic cells only, without fill and taps
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
figure cells $cells
figure cell_area_um2 [format %.2f $area]
