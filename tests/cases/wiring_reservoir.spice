* ------------------------------------------------------------------------------
* tests/cases/wiring_reservoir.spice
* Hand extraction of the reservoir for the wiring study.
* ------------------------------------------------------------------------------

.subckt meksc_reservoir VOUT VSS
X0 VOUT__label0xt1 VSS sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
R0 VOUT VOUT__label0xt1 0.2
C0 VOUT VSS 1e-13
.ends meksc_reservoir
.end
