voltage check case
* ------------------------------------------------------------------------------
* tests/cases/voltage_deck.sp
* Bench of voltage_pair for the voltage check tests.
* ------------------------------------------------------------------------------

.include voltage_cells.spice

vhigh   high    0    pwl(0 0 1u 1.9)
vlow    low     0    0.3

xdut    high low 0
+       voltage_pair
xguard  low 0 0 0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; guard device at the top level

* Only the top-level x lines count, not those of a deck's own subcircuits
.subckt voltage_local A B
xinner  A B A B      sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends voltage_local

.control
set num_threads = 1
tran 10n 2u
write voltages.raw allv
.endc

.end
