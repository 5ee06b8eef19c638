# Power grid for a small gaslice block: Metal1 rails along the rows (the cells' ABUTMENT rails) fed
# at both ends from a Metal4/Metal5 core ring carrying the VDD/VSS pins. No straps across the core:
# Metal4 there belongs to the driver supply (segments.tcl).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
# driver supply of gsl_segpu / gsl_segpd (stripes, straps and pins: segments.tcl)
add_global_connection -net {VDDX} -pin_pattern {^VDDX$} -power
add_global_connection -net {VSSX} -pin_pattern {^VSSX$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_ring -grid {grid} -layers {Metal5 Metal4} -widths {2.0} -spacings {1.0} -core_offsets {1.5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
