* ------------------------------------------------------------------------------
* tests/cases/voltage_unknown_cells.spice
* voltage_pair with a 5 V device, which the kit does not rate.
* ------------------------------------------------------------------------------

.subckt voltage_pair HIGH LOW VSS
xm1 HIGH LOW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 LOW mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends voltage_pair
