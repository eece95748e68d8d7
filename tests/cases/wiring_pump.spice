* ------------------------------------------------------------------------------
* tests/cases/wiring_pump.spice
* Hand extraction of a stand-in converter that settles.
* ------------------------------------------------------------------------------

* The C lines are those of wiring_case.spice, and each class takes the same
* ones. The parts come from stand_in_trim_parts.spice, and every piece
* reaches its net through an R line.

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
X0 VIN VOUT VDD VSS TRIM_3 TRIM_2 TRIM_1 TRIM_0 stand_in_trim_source
X1 xa_x1 VSS stand_in_node
X2 xa_x2 VSS stand_in_node
X3 xb_x1 VSS stand_in_node
X4 xb_x2 VSS stand_in_node
X5 xa_b1 VSS stand_in_node
X6 xa_b2 VSS stand_in_node
X7 xb_b2 VSS stand_in_node
X8 xa_xc1_xbank_plate0 VSS stand_in_node
X9 xb_xc2_xbank_plate1 VSS stand_in_node
X10 ph1 VSS stand_in_node
X11 en_0 VSS stand_in_node
X12 xphases_first VSS stand_in_node
X13 xa_w1 VSS stand_in_node
R0 xa_b1__a_2_0t0 xa_b1 1.5
R1 xa_x1__a_1_0t0 xa_x1 2.5
R2 VSS VSS__label3xt1 0.1
R3 xa_b2__a_9_0t0 xa_b2 1.2
R4 xa_xc1_xbank_plate0__a_3_0t0 xa_xc1_xbank_plate0 3.1
R5 ph1__label9xt8 ph1 0.8
R6 en_0__a_1_0t0 en_0 0.9
R7 xphases_first__a_7_0t0 xphases_first 1.1
R8 VDD VDD__label2xn1 0.2
R9 VOUT VOUT__label1xn5 0.3
R10 xb_b2__a_5_0t0 xb_b2 1.4
R11 xb_x2__a_3_0t0 xb_x2 2.2
R12 xa_w1__w_1_0t0 xa_w1 0.6
C0 xa_b1__a_2_0t0 VSS 2e-15
C1 xa_b1 xa_x1__a_1_0t0 1e-15
C2 xa_b2__a_9_0t0 xa_x1 0.5f
C3 xa_xc1_xbank_plate0__a_3_0t0 VSS__label3xt1 3e-16
C4 ph1__label9xt8 xa_b1__a_2_0t0 4e-16
C5 en_0__a_1_0t0 xb_xc2_xbank_plate1 2e-16
C6 xphases_first__a_7_0t0 VDD__label2xn1 1e-16
C7 VIN VOUT__label1xn5 7e-16
C8 XB_B2__A_5_0T0 vss 6e-16
C9 xb_x2__a_3_0t0 xb_b2__a_5_0t0
+ 1.5e-15
C10 xa_w1__w_1_0t0 VOUT 8e-16
.ends meksc_tree_pump
