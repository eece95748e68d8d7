* ------------------------------------------------------------------------------
* tests/cases/voltage_extracted_cells.spice
* Test case, voltage_pair in extracted form with wire pieces.
* ------------------------------------------------------------------------------

* voltage_cells.spice as signoff extract writes it with parasitics "rc". The
* MOS terminals sit on the pieces NET__tN, which the Rw lines join to their
* nets.

.subckt voltage_pair HIGH LOW VSS
X0 HIGH__t0 LOW__t0 VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 LOW__t1 mid VSS__t1 VSS sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 HIGH mid sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 HIGH HIGH__t0 14.2
Rw1 LOW LOW__t0 9.61
Rw2 LOW LOW__t1 9.61
Rw3 VSS VSS__t0 2.37
Rw4 VSS VSS__t1 2.37
Cw0 HIGH__t0 VSS 1.24e-16
Cw1 LOW__t1 mid 3.05e-16
Cw2 VSS mid 4.47e-16
.ends voltage_pair
