# The chain block on sky130hs, with no platform cell but taps and fill
set platform $::env(PLATFORM_DIR)

# Libraries and netlist
read_lef $platform/lef/sky130_fd_sc_hs.tlef
read_lef $platform/lef/sky130_fd_sc_hs_merged.lef
foreach lef [lsort [glob $::env(CELL_LEF)/*.lef]] {
    read_lef $lef
}
read_verilog $::env(NETLIST)
link_design chain

# The platform's grid needs 28.8 um of core in each direction for one pair
# of met4 and met5 straps, so the core is nine rows of 62 sites.
initialize_floorplan -site unit -die_area {0 0 39.36 43.29} -core_area {4.80 6.66 34.56 36.63}
source $platform/make_tracks.tcl

# Taps
set ::env(TAP_CELL_NAME) sky130_fd_sc_hs__tapvpwrvgnd_1
source $platform/tapcell.tcl

# Power grid
source $platform/pdn.tcl
pdngen

# Placement
global_placement -skip_io -density 0.5
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
detailed_placement
check_placement

# Routing
set_routing_layers -signal met1-met5
global_route
detailed_route -or_seed 1 -output_drc route_drc.rpt

# Fill
filler_placement {sky130_fd_sc_hs__fill_8 sky130_fd_sc_hs__fill_4 sky130_fd_sc_hs__fill_2 sky130_fd_sc_hs__fill_1}
global_connect
check_placement

write_db 6_final.odb
write_def 6_final.def
