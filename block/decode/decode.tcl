# decode: floorplan to routed database on the WolmarkHV rows

proc setting {name default} {
  if {[info exists ::env($name)]} {
    return $::env($name)
  }
  return $default
}

set build [setting BUILD build]
set tech_lef [setting TECH_LEF [setting PDK_ROOT /opt/pdk]/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
# the site LEF must be read before the cells that name its site
set cell_lefs [setting CELL_LEFS [concat lef/wolmark_site.lef [lsort [glob lef/H*.lef]]]]
set tracks_file [setting TRACKS lef/wolmark_tracks.info]
set netlist [setting NETLIST block/decode/decode.v]

set_thread_count 2
set start [clock milliseconds]

# design
read_lef $tech_lef
foreach lef $cell_lefs {
  read_lef $lef
}
read_verilog $netlist
link_design decode

# floorplan
# initialize_floorplan snaps the core origin to a multiple of the row height, so the margins are
# whole rows in y and whole sites in x. Five rows of 136 sites hold the 384 sites of logic at 56 %.
set site_width 0.48
set row_height 10.50
set core_x [expr {10 * $site_width}]
set core_y $row_height
set core_width [expr {136 * $site_width}]
set core_height [expr {5 * $row_height}]
initialize_floorplan -site WolmarkHV \
  -die_area [list 0 0 [expr {2 * $core_x + $core_width}] [expr {2 * $core_y + $core_height}]] \
  -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]

# tracks
set tracks [dict create]
set stream [open $tracks_file]
foreach line [split [read $stream] "\n"] {
  if {[string trim $line] eq "" || [string match "#*" $line]} {
    continue
  }
  lassign $line layer axis offset pitch
  dict set tracks $layer $axis [list $offset $pitch]
}
close $stream
dict for {layer grids} $tracks {
  lassign [dict get $grids X] x_offset x_pitch
  lassign [dict get $grids Y] y_offset y_pitch
  make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.44 -pitch 19.2 -offset 4.56 -spacing 3.84
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# pins
set_routing_layers -signal Metal2-Metal5
set_io_pin_constraint -direction INPUT -region left:*
set_io_pin_constraint -direction OUTPUT -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal2

# placement
global_placement -density 0.6
detailed_placement

# HTAP_1 is two sites wide, so filler_placement needs every gap to start on an even site.
# Every cell is an even number of sites wide, so moving each one down to an even site can't overlap.
set block [ord::get_db_block]
set core_left [[$block getCoreArea] xMin]
set site_dbu [ord::microns_to_dbu $site_width]
foreach inst [$block getInsts] {
  lassign [$inst getLocation] x y
  if {(($x - $core_left) / $site_dbu) % 2} {
    $inst setLocation [expr {$x - $site_dbu}] $y
  }
}
check_placement -verbose

filler_placement HTAP_1
check_placement -verbose

# fillers join the supplies only after a second global_connect
global_connect

# routing
file mkdir $build/block
global_route
detailed_route -output_drc $build/block/decode.drc.rpt

write_db $build/block/decode.odb
write_def $build/block/decode.def

# summary for the build log
set logic_cells 0
set logic_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] ne "HTAP_1"} {
    incr logic_cells
    set logic_area [expr {$logic_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
  }
}
set core [$block getCoreArea]
set core_area [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]
puts [format "decode: %d cells and %d fillers in %d rows, core %.2f um2, utilisation %.1f %%, placed and routed in %.1f s" \
  $logic_cells [expr {[llength [$block getInsts]] - $logic_cells}] [llength [$block getRows]] $core_area \
  [expr {100.0 * $logic_area / $core_area}] [expr {([clock milliseconds] - $start) / 1000.0}]]
