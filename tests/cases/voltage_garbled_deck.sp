voltage check case with a garbled x line
* ------------------------------------------------------------------------------
* tests/cases/voltage_garbled_deck.sp
* voltage_deck.sp with a net after the parameters of xguard.
* ------------------------------------------------------------------------------

vhigh   high    0    pwl(0 0 1u 1.9)
vlow    low     0    0.3

xdut    high low 0   voltage_pair
xguard  low 0 0 w=1 l=0.15 0 sky130_fd_pr__nfet_01v8

.end
