* ------------------------------------------------------------------------------
* tests/cases/trim_stub_cells.spice
* Stand-in cell of one rated device for the trim stand-ins.
* ------------------------------------------------------------------------------

.subckt stub_pump DRAIN GATE VSS
xm1 DRAIN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends stub_pump
