source [file join [file dirname [info script]] common.tcl]

set top [need BLOCK_TOP]
set verilog [need_file [need BLOCK_VERILOG]]
set tech_lef [need_file [need BLOCK_TECH_LEF]]
set lefs [need BLOCK_LEFS]
foreach lef $lefs { need_file $lef }

read_lef $tech_lef
foreach lef $lefs { read_lef $lef }
read_verilog $verilog
link_design $top

# FLOORPLAN
# Four rows of 189 sites. The core starts on whole tracks (4.80 = 10 x 0.48 and 5.04 = 12 x 0.42),
# so that the tracks, half a pitch in from the die origin, are half a pitch in from every cell
# origin as the row template asks.
set site_w 0.48
set row_h 16.8
set rows 4
set sites 189
set core_x0 4.80
set core_y0 5.04
set core_w [expr {$sites * $site_w}]
set core_h [expr {$rows * $row_h}]
set die_w [expr {$core_w + 2 * $core_x0}]
set die_h [expr {$core_h + 2 * $core_y0}]

initialize_floorplan -site cml_site -die_area [list 0 0 $die_w $die_h] \
  -core_area [list $core_x0 $core_y0 [expr {$core_x0 + $core_w}] [expr {$core_y0 + $core_h}]]

# initialize_floorplan puts the first row a whole row height above the die's edge, which would
# leave 16.8 um unused below the core, so the rows are made again where the core starts.
# Alternate rows are flipped about X, so that neighbouring rows share a rail.
set block [ord::get_db_block]
foreach row [$block getRows] { odb::dbRow_destroy $row }
set site NULL
foreach lib [[ord::get_db] getLibs] {
  set found [$lib findSite cml_site]
  if {$found ne "NULL"} { set site $found }
}
if {$site eq "NULL"} {
  puts stderr "block: no LEF defines the site cml_site"
  exit 1
}
for {set r 0} {$r < $rows} {incr r} {
  odb::dbRow_create $block "ROW_$r" $site [um $core_x0] [um [expr {$core_y0 + $r * $row_h}]] \
    [expr {$r % 2 ? "MX" : "R0"}] HORIZONTAL $sites [um $site_w]
}
$block setCoreArea [odb::new_Rect [um $core_x0] [um $core_y0] \
  [um [expr {$core_x0 + $core_w}]] [um [expr {$core_y0 + $core_h}]]]

# TRACKS
# 0.48 um in x and 0.42 um in y on Metal1 to Metal5, half a pitch in (design review R10).
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# BIAS CELL AND IREF
# The bias cell sits at the start of the first row. IREF carries up to 1.15 mA, more than a
# minimum wire or a router's via holds (doc/row.rst), so the block's IREF pin is itself the wire,
# on Metal2 with no via. It enters from the die's left edge at the height of the cell's IREF pin,
# as tall as that pin (0.84 um) and over its whole width, taken from the cell's LEF pin. It crosses
# no rail, which leaves the Metal2 followpins of the grid unbroken.
set bias [$block findInst XBIAS]
if {$bias eq "NULL"} {
  puts stderr "block: the netlist has no instance XBIAS"
  exit 1
}
$bias setOrient R0
$bias setLocation [um $core_x0] [um $core_y0]
$bias setPlacementStatus FIRM

set cell_pin [[$bias getMaster] findMTerm IREF]
if {$cell_pin eq "NULL"} {
  puts stderr "block: cml_bias has no IREF pin in its LEF"
  exit 1
}
set box [$cell_pin getBBox]
set pin_right [expr {[$box xMax] + [um $core_x0]}]
set pin_bottom [expr {[$box yMin] + [um $core_y0]}]
set pin_top [expr {[$box yMax] + [um $core_y0]}]

set metal2 [[ord::get_db_tech] findLayer Metal2]
set pin [odb::dbBPin_create [$block findBTerm IREF]]
odb::dbBox_create $pin $metal2 0 $pin_bottom $pin_right $pin_top
$pin setPlacementStatus FIRM

# POWER GRID
# The rules are those of doc/row.rst, Rails, straps and EM. Metal1 rails of 2.4 um lie on every
# row edge, over the cells' own rails, and Metal2 rails of 2.1 um over them, inside the band that
# the cells keep free of metal above Metal1. A Metal2 rail of 2.4 um would leave a router's wire on
# the first track above the band (its edge 1.37 um from the row edge) short of the Metal2 space,
# where the flip-flop's clock lines are reached, and one of 2.0 um holds a single row of TopVia1
# under a strap. pdngen joins the two rails by one Via1 array along the whole rail. TopMetal1
# straps, one VCC and one VEE every 12.0 um, are joined to the Metal2 rails by via stacks of 20
# cuts of Via2 to Via4 and 4 of TopVia1, enough for the 3.84 mA that a stack can collect (design
# review C7). The first pair starts 1.0 um into the core, so that a strap of each supply lies
# within 6 um of every row end.
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
set_voltage_domain -name CORE -power VCC -ground VEE
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1 -starts_with POWER
add_pdn_stripe -grid grid -layer Metal1 -width 2.4 -followpins
add_pdn_stripe -grid grid -layer Metal2 -width 2.1 -followpins
add_pdn_stripe -grid grid -layer TopMetal1 -width 2.48 -spacing 1.64 -pitch 12.0 -offset 1.0 \
  -starts_with POWER
add_pdn_connect -grid grid -layers {Metal1 Metal2}
add_pdn_connect -grid grid -layers {Metal2 TopMetal1}
pdngen

write_db [file join $dir 1_floorplan.odb]
