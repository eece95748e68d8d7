* ------------------------------------------------------------------------------
* tests/cases/wiring_reservoir_schematic.spice
* Reservoir without wiring, as the generator writes it.
* ------------------------------------------------------------------------------

.subckt meksc_reservoir VOUT VSS
xcap0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=18.1 l=18.1
.ends meksc_reservoir
