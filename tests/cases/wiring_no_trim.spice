* ------------------------------------------------------------------------------
* tests/cases/wiring_no_trim.spice
* Hand extraction of the converter without trim plate wiring.
* ------------------------------------------------------------------------------

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
X0 xa_x1__a_1_0t0 xa_b1__a_2_0t0 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
R0 xa_b1__a_2_0t0 xa_b1 1.5
C0 xa_b1__a_2_0t0 VSS 2e-15
C1 VDD__label2xn1 VSS 3e-15
C2 ph1__label9xt8 xa_b1 4e-16
.ends meksc_tree_pump
