* ------------------------------------------------------------------------------
* tests/cases/wiring_stand_in_cells.spice
* MiM stand-in for the wiring study's points.
* ------------------------------------------------------------------------------

* The ideal pump and the net holders come from stand_in_trim_parts.spice,
* which the run's header includes beside this file.

* MiM at 2 fF/um2, w and l in um

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cplates  c0      c1     {2e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_1
