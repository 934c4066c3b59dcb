# SETTINGS
# make block gives the run folder in BLOCK_DIR, with template.tcl from nuxio/block.py and a copy of the
# platform's OpenRCX rules.
set block_dir $env(BLOCK_DIR)
source $block_dir/template.tcl
source [file join [file dirname [info script]] checks.tcl]

proc fail {message} {
    puts "FLOW FAILED: $message"
    exit 1
}

# VIEWS
# The site LEF comes before any cell (README, Using the views).
read_lef $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef views/lef/nuxio_site.lef
foreach cell {INV_X1 LSUP_X1 LSDN_X1 ISOLO_X1 TAP FILL1 FILL2 FILL4} {
    read_lef views/lef/$cell.lef
}
read_liberty views/lib/nuxio_typ.lib
read_verilog block/central.v
link_design central

# FLOORPLAN
# A core of 120 sites by 10 rows, 4.8 um (10 sites) in from the die's sides and one row from its top and
# bottom. The rows start on a Metal1 track, so the rails lie on tracks.
set core_sites 120
set core_rows 10
set margin_x [expr {10 * $site_width}]
set margin_y $row_height
set core_w [expr {$core_sites * $site_width}]
set core_h [expr {$core_rows * $row_height}]
set die_w [expr {$core_w + 2 * $margin_x}]
set die_h [expr {$core_h + 2 * $margin_y}]
initialize_floorplan -site $site \
    -die_area [list 0 0 $die_w $die_h] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]

# Metal1 and Metal3 run along the rows on the 0.42 um grid, Metal2 and Metal4 across them on the site grid.
foreach layer {Metal1 Metal2 Metal3 Metal4} {
    make_tracks $layer -x_offset $m2_offset -x_pitch $m2_pitch -y_offset 0 -y_pitch $track_pitch
}

# TAPS
tapcell -tapcell_master TAP -distance $tap_distance

# POWER GRID
# VDD33 and VSS follow the rails on Metal1. VDD12 runs on Metal3 along track 6 of every row, over the
# shifters' landings. Metal4 straps join each net and are the block's supply pins. -skip_trim keeps the
# VDD12 rails to the core's edges: trimmed back to the outermost VDD12 strap, they would leave the
# shifters at the row ends without VDD12.
add_global_connection -net VDD33 -pin_pattern {^VDD33$} -power
add_global_connection -net VDD12 -pin_pattern {^VDD12$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD33 -ground VSS -secondary_power VDD12
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins -nets {VDD33 VSS}
add_pdn_stripe -grid grid -layer Metal3 -width 0.2 -pitch $row_height \
    -offset $vdd12_y -nets {VDD12}
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -spacing 1.2 -pitch 19.2 -offset 3.6 \
    -nets {VDD33 VSS VDD12}
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal3 Metal4}
pdngen -skip_trim

# Every instance of the netlist stays as written: no buffer is added at a port or removed from a path.
# It is set after global_connect, which skips an instance that is marked dont_touch.
set_dont_touch [get_cells -filter "ref_name != TAP"]

# PLACEMENT
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
if {[catch {check_placement -verbose} message]} {
    fail "check_placement: $message"
}

# ROUTING
set_routing_layers -signal Metal2-Metal4
global_route -congestion_report_file $block_dir/congestion.rpt
detailed_route -output_drc $block_dir/route_drc.rpt -or_seed 1
if {[catch {route_violations $block_dir/route_drc.rpt} violations]} {
    fail $violations
}
puts "detailed route violations: $violations"
if {$violations > 0} {
    fail "$violations detailed-route violations (see $block_dir/route_drc.rpt)"
}

# FILLERS
# Every empty site takes a filler: a gap of one or two sites breaks TGO.e and NW.b, and a wider one splits
# the VDD33 NWell band.
filler_placement {FILL4 FILL2 FILL1}
# The fillers' rails join VDD33 and VSS. global_connect would skip the netlist's instances, which are
# dont_touch and connected already, with a warning for each, so the fillers are joined here.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] in {FILL4 FILL2 FILL1}} {
        foreach iterm [$inst getITerms] {
            set net [$block findNet [[$iterm getMTerm] getName]]
            if {$net eq "NULL"} {
                fail "no net for pin [[$iterm getMTerm] getName] of filler [$inst getName]"
            }
            $iterm connect $net
        }
    }
}
if {[catch {check_placement -verbose} message]} {
    fail "check_placement after fillers: $message"
}

# Every site of every row is covered by an instance.
set sites 0
foreach row [$block getRows] {
    incr sites [$row getSiteCount]
}
set empty [empty_sites $block]
puts "rows: [llength [$block getRows]], sites: $sites, empty sites: $empty"
if {$empty > 0} {
    fail "$empty sites left empty"
}

# POWER GRID CHECK
foreach net {VDD33 VDD12 VSS} {
    if {[catch {check_power_grid -net $net -error_file $block_dir/power_grid_$net.rpt} message]} {
        fail "check_power_grid on $net: $message"
    }
}

# ANTENNAS
set antenna_violations [check_antennas -report_file $block_dir/antenna.rpt]
puts "antenna violations: $antenna_violations"

# OUTPUTS
write_db $block_dir/central.odb
write_def $block_dir/central.def
write_verilog $block_dir/central.v
extract_parasitics -ext_model_file $block_dir/rcx.rules
write_spef $block_dir/central.spef
puts "flow done"
