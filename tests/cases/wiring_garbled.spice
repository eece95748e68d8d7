* ------------------------------------------------------------------------------
* tests/cases/wiring_garbled.spice
* Hand extraction of the converter with a C line cut short.
* ------------------------------------------------------------------------------

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
R0 xa_b1__a_2_0t0 xa_b1 1.5
C0 xa_b1__a_2_0t0 VSS 2e-15
C1 xa_xc1_xbank_plate0__a_3_0t0 VSS
.ends meksc_tree_pump
