# Antennas, cells and area of the routed block

read_db $::env(HULDO_ODB)
check_antennas -verbose

# logic cells only: taps and fillers are left out
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
puts "logic cells $cells"
puts "logic area [format %.1f [expr {$area / $micron / $micron}]] um2"
