# ----------------------------------------------------------------------------
# flow.tcl  Places and routes the central block in OpenROAD
# ----------------------------------------------------------------------------
# Run from the top of the work tree by `make block`:
#   openroad -exit -no_init blocks/central/flow.tcl > build/block/central/flow.log
# It reads the kit's stdcell views where they lie and the idulc views in
# build/, and writes build/block/central/ (idulc_central.odb and .def, the
# router's marker file and access.txt). Every failure stops the run with a
# Tcl error, which makes openroad exit with a non-zero status.

# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------

set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set top     idulc_central
set output  build/block/central

set tech_lef     $kit/lef/sg13g2_tech.lef
set stdcell_lef  $kit/lef/sg13g2_stdcell.lef
set stdcell_lib  $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set site_lef     build/lef/idulc_site.lef
set idulc_lefs   [lsort [glob build/lef/idulc_*.lef]]
set idulc_libs   [glob -nocomplain build/lib/idulc_typ_*.lib]
set netlist      blocks/central/central.v

source $output/invariants.tcl

# ----------------------------------------------------------------------------
# Floorplan choices of this block
# ----------------------------------------------------------------------------
# Heights are counted in stdcell rows so that every row edge stays on a
# multiple of the horizontal pitch. The first strap's centre lies 18.25 um
# from the core's left side, on a Metal4 track and clear of the interface
# pins. detailed_route's -or_seed is the only seed of the flow.

set stdcell_rows  3
set margin_rows   1
set stdcell_fill  {sg13g2_fill_2 sg13g2_fill_1}
set pin_layer     Metal2
set pin_size      {0.20 1.00}
set supply_pin    1.00
set strap_layer   Metal4
set strap_width   1.00
set strap_spacing 4.00
set strap_offset  18.25
set core_pins     {clock reset data_in data_out select_0 select_1 data_out_universal}
set pad_pins      {pad_out {levelup Y} pad_in {leveldown A} pad_universal_out {universal YH} pad_universal_in {universal AH}}
set columns_of    {levelup 0 leveldown 1 universal 2}
set router_seed   42
set columns       [expr {[llength $columns_of] / 2}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc fail {message} {
    error "flow: $message"
}

proc units {microns} {
    return [expr {round($microns * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

proc microns {units} {
    return [expr {double($units) / [[ord::get_db_block] getDbUnitsPerMicron]}]
}

proc on_pitch {value pitch} {
    return [expr {[units $value] % [units $pitch] == 0}]
}

proc snap {value pitch offset} {
    return [expr {$offset + $pitch * round(($value - $offset) / $pitch)}]
}

proc common_divisor {first second} {
    while {$second} { lassign [list $second [expr {$first % $second}]] first second }
    return $first
}

# ----------------------------------------------------------------------------
# Libraries and netlist
# ----------------------------------------------------------------------------

# One thread, so that every run places and routes alike.
set_thread_count 1

# Physical views
if {[llength $idulc_libs] != 1} { fail "expected one typical idulc Liberty in build/lib, found [llength $idulc_libs]" }
read_lef $tech_lef
read_lef $stdcell_lef
read_lef $site_lef
foreach lef $idulc_lefs {
    if {$lef ne $site_lef} { read_lef $lef }
}

# Link before reading Liberty. The kit's Liberty has no pg_pin, and a netlist
# linked against it loses the stdcells' supply connections (STA-0201).
read_verilog $netlist
link_design $top
read_liberty $stdcell_lib
read_liberty [lindex $idulc_libs 0]

set block [ord::get_db_block]
set tech  [ord::get_db_tech]

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# Supply nets of every cell
add_global_connection -net VDDL -pin_pattern {^VDD$}  -power
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground
add_global_connection -net VBB  -pin_pattern {^VBB$}  -ground
global_connect

# Supply nets as special nets
set supplies {VDDL VDDH VSS VBB}
foreach name $supplies {
    set net [$block findNet $name]
    foreach iterm [$net getITerms] { $iterm setSpecial }
    [$block findBTerm $name] setSigType [$net getSigType]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core holds the stdcell rows alone. Above it lie one empty stdcell row
# and the interface row, then a margin to the pad-side edge.

# Die and rows
set die_width   [expr {$columns * $idulc_pitch}]
set core_bottom [expr {$margin_rows * $stdcell_row}]
set core_top    [expr {$core_bottom + $stdcell_rows * $stdcell_row}]
set idulc_y     [expr {$core_top + $row_separation}]
set die_top     [expr {$idulc_y + $idulc_height + $margin_rows * $stdcell_row}]

# The core's sides lie on the site grid and on the vertical tracks alike.
set site_width  0
foreach library [[ord::get_db] getLibs] {
    set site [$library findSite CoreSite]
    if {$site ne "NULL"} { set site_width [$site getWidth] }
}
if {$site_width == 0} { fail "the stdcell LEF has no site CoreSite" }
set pitch_units [units $vertical_pitch]
set core_margin [microns [expr {$site_width * $pitch_units / [common_divisor $site_width $pitch_units]}]]

initialize_floorplan -site CoreSite \
    -die_area  [list 0 0 $die_width $die_top] \
    -core_area [list $core_margin $core_bottom [expr {$die_width - $core_margin}] $core_top]

# Delete the idulc_site rows that initialize_floorplan adds, because they
# overlap, grow the core past the die and stop the detailed placer (DPL-0051).
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $idulc_site} { odb::dbRow_destroy $row }
}
# Core from the rows left
set rows [$block getRows]
if {[llength $rows] != $stdcell_rows} { fail "[llength $rows] rows remain, not $stdcell_rows" }
set first [[lindex $rows 0] getBBox]
set last  [[lindex $rows end] getBBox]
$block setCoreArea [odb::new_Rect [$first xMin] [$first yMin] [$last xMax] [$last yMax]]

# Tracks of the invariant table
make_idulc_tracks

# ----------------------------------------------------------------------------
# Interface cells
# ----------------------------------------------------------------------------

# Fixed at their pad positions
if {![on_pitch $idulc_y $horizontal_pitch]} { fail "the interface row at y $idulc_y is off the horizontal pitch" }
foreach {name column} $columns_of {
    set x [expr {$column * $idulc_pitch}]
    if {![on_pitch $x $vertical_pitch]} { fail "$name at x $x is off the vertical grid" }
    set instance [$block findInst $name]
    $instance setOrient R0
    $instance setOrigin [units $x] [units $idulc_y]
    $instance setPlacementStatus FIRM
}

# ----------------------------------------------------------------------------
# Block pins
# ----------------------------------------------------------------------------
# Pad-side pins lie on the top edge straight above their interface pin, core
# pins spread along the bottom edge, and each supply pin lies on its Metal3
# track at the left edge.

proc pin_centre_x {instance pin} {
    set box [[[$instance getMaster] findMTerm $pin] getBBox]
    return [microns [expr {([$box xMin] + [$box xMax]) / 2 + [lindex [$instance getLocation] 0]}]]
}

# Pad-side pins
foreach {name target} $pad_pins {
    lassign $target instance_name pin
    set x [pin_centre_x [$block findInst $instance_name] $pin]
    place_pin -pin_name $name -layer $pin_layer -location [list $x $die_top] -pin_size $pin_size -force_to_die_boundary
}

# Core-side pins
set step [expr {$die_width / ([llength $core_pins] + 1)}]
set index 0
foreach name $core_pins {
    incr index
    set x [snap [expr {$index * $step}] $vertical_pitch $vertical_offset]
    place_pin -pin_name $name -layer $pin_layer -location [list $x 0] -pin_size $pin_size -force_to_die_boundary
}

# Supply pins
set layer [$tech findLayer $supply_layer]
foreach name $supplies {
    set bpin [odb::dbBPin_create [$block findBTerm $name]]
    set y    [expr {$idulc_y + $supply_y($name)}]
    odb::dbBox_create $bpin $layer 0 [units [expr {$y - $supply_width / 2}]] \
        [units $supply_pin] [units [expr {$y + $supply_width / 2}]]
    $bpin setPlacementStatus FIRM
}

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
# pdngen draws the stdcell rails and the straps. It ignores cells that are not
# CLASS BLOCK (PDN-1041), so the Via3 cuts onto the interface cells' supply
# tracks are added below, two on each crossing of a strap and its own track,
# a quarter of the strap's width either side of its centre.

# The rails take the width of the stdcells' own supply pins.
set filler [[ord::get_db] findMaster [lindex $stdcell_fill end]]
set rail_width 0
foreach shape [[lindex [[$filler findMTerm VDD] getMPins] 0] getGeometry] {
    if {[$shape getDX] == [$filler getWidth]} { set rail_width [microns [$shape getDY]] }
}
if {$rail_width == 0} { fail "[$filler getName] has no VDD rail across its width" }

# Straps on Metal4 tracks
set strap_x [expr {$core_margin + $strap_offset}]
if {![on_pitch [expr {$strap_x - $vertical_offset}] $vertical_pitch]} { fail "the first strap at x $strap_x is off the vertical tracks" }

# Rails and straps
set_voltage_domain -name CORE -power VDDL -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer $strap_layer -width $strap_width -spacing $strap_spacing \
    -pitch [expr {$idulc_pitch / 2}] -offset $strap_offset -extend_to_boundary
add_pdn_connect -grid core -layers [list Metal1 $strap_layer]
pdngen

# Cuts onto the interface tracks
set cut [$tech findVia Via3_XX]
foreach name {VDDL VSS} {
    set swire [lindex [[$block findNet $name] getSWires] 0]
    set y [units [expr {$idulc_y + $supply_y($name)}]]
    set crossings 0
    foreach box [$swire getWires] {
        if {[$box isVia] || [[$box getTechLayer] getName] ne $strap_layer} { continue }
        set x [expr {([$box xMin] + [$box xMax]) / 2}]
        foreach side {-1 1} {
            odb::dbSBox_create $swire $cut [expr {$x + $side * [$box getDX] / 4}] $y STRIPE
        }
        incr crossings
    }
    if {$crossings == 0} { fail "no $strap_layer strap of $name crosses its interface track" }
    puts "power: $name joined to its interface track at $crossings straps"
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

global_placement -density 0.6
detailed_placement
filler_placement $stdcell_fill
check_placement -verbose

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -or_seed $router_seed -verbose 1 -output_drc $output/route_drc.rpt

# Violations left
set violations [detailed_route_num_drvs]
puts "detailed route: $violations violations left"
if {$violations != 0} { fail "$violations routing violations remain, see $output/route_drc.rpt" }

# ----------------------------------------------------------------------------
# Access points of the interface pins
# ----------------------------------------------------------------------------
# OpenROAD keeps the access points of each master pin in the block. They are
# written in the cell's own coordinates and in the block's, with the
# directions from which the router may reach each one.

set directions {NORTH SOUTH EAST WEST UP DOWN}
set report [open $output/access.txt w]
puts $report "# access.txt  Access points OpenROAD found on the idulc pins"
puts $report "# Written by blocks/central/flow.tcl after detailed routing. Values in um."
puts $report "# The preferred point of each pin is the one the router was given."
puts $report [format "%-10s %-18s %-4s %-7s %8s %8s %8s %8s %-9s %s" \
    instance master pin layer cell_x cell_y block_x block_y preferred directions]
foreach {name column} $columns_of {
    set instance [$block findInst $name]
    if {[$instance getOrient] ne "R0"} { fail "$name is not in orientation R0" }
    lassign [$instance getLocation] origin_x origin_y
    foreach iterm [$instance getITerms] {
        if {[$iterm isSpecial]} { continue }
        set mterm [$iterm getMTerm]
        set used  [$iterm getPrefAccessPoints]
        set found 0
        foreach point [$block getAccessPoints] {
            set mpin [$point getMPin]
            if {$mpin eq "NULL" || [$mpin getMTerm] ne $mterm} { continue }
            lassign [$point getPoint] x y
            set ways [lmap way $directions { expr {[$point hasAccess $way] ? $way : [continue]} }]
            puts $report [format "%-10s %-18s %-4s %-7s %8.3f %8.3f %8.3f %8.3f %-9s %s" \
                $name [[$instance getMaster] getName] [$mterm getName] [[$point getLayer] getName] \
                [microns $x] [microns $y] [microns [expr {$origin_x + $x}]] [microns [expr {$origin_y + $y}]] \
                [expr {$point in $used ? "yes" : "no"}] [join $ways ,]]
            incr found
        }
        if {$found == 0} { fail "OpenROAD found no access point on $name/[$mterm getName]" }
    }
}
close $report

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

write_def $output/$top.def
write_db  $output/$top.odb
puts "flow: wrote $output/$top.odb"
