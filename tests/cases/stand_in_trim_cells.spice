* ------------------------------------------------------------------------------
* tests/cases/stand_in_trim_cells.spice
* Stand-in trimmed pump cells of x instances only.
* ------------------------------------------------------------------------------

* The parts come from stand_in_trim_parts.spice in the header. The flying
* nodes sit on their own capacitors, so the presets reach them and nothing
* else. One device holds pump_stress across its drain and source for the
* device voltage check.

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
xsource  VIN VOUT VDD VSS TRIM_3 TRIM_2 TRIM_1 TRIM_0  stand_in_trim_source
xa_x1    xa_x1   VSS    stand_in_node
xa_x2    xa_x2   VSS    stand_in_node
xb_x1    xb_x1   VSS    stand_in_node
xb_x2    xb_x2   VSS    stand_in_node
xstress  stress  VSS    stand_in_stress
xm1      stress  VSS    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends meksc_tree_pump

.subckt meksc_reservoir VOUT VSS
xplates  VOUT    VSS    stand_in_plates
.ends meksc_reservoir
