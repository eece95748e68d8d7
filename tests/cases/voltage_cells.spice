* ------------------------------------------------------------------------------
* tests/cases/voltage_cells.spice
* Two MOS devices of unequal stress and an unrated MiM.
* ------------------------------------------------------------------------------

.subckt voltage_pair HIGH LOW VSS
xm1 HIGH LOW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 LOW mid VSS VSS
+ sky130_fd_pr__pfet_01v8 w=1 l=0.15
xc1 HIGH mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends voltage_pair
