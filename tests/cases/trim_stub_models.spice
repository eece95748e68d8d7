* ------------------------------------------------------------------------------
* tests/cases/trim_stub_models.spice
* Level-1 stand-in for the kit NMOS, for fast trim stand-ins.
* ------------------------------------------------------------------------------

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
m1 d g s b stand_in_nmos w={w * 1e-6} l={l * 1e-6}
.model stand_in_nmos nmos level=1 vto=0.5 kp=200e-6
.ends sky130_fd_pr__nfet_01v8
