* ------------------------------------------------------------------------------
* tests/cases/wiring_unknown.spice
* Hand extraction of the converter with a piece of no generator net.
* ------------------------------------------------------------------------------

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
R0 xa_b1__a_2_0t0 xa_b1 1.5
C0 a_1200_340# VSS 1e-15
C1 a_1200_340# xa_b1 2e-15
C2 xa_b1__a_2_0t0 VSS 4e-15
.ends meksc_tree_pump
