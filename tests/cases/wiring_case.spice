* ------------------------------------------------------------------------------
* tests/cases/wiring_case.spice
* Hand extraction of the converter for the wiring study.
* ------------------------------------------------------------------------------

* Each C line's comment names the classes that take it, besides all. C9
* runs on over a continuation line.

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
X0 xa_x1__a_1_0t0 xa_b1__a_2_0t0 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X1 xa_x1__a_1_0t0 xa_xc1_xbank_plate0__a_3_0t0 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
R0 xa_b1__a_2_0t0 xa_b1 1.5
R1 xa_x1__a_1_0t0 xa_x1 2.5
R2 VSS VSS__label3xt1 0.1
* plates, bottom_vss
C0 xa_b1__a_2_0t0 VSS 2e-15
* plates, bottom_top
C1 xa_b1 xa_x1__a_1_0t0 1e-15
* plates, the top plate of another capacitor
C2 xa_b2__a_9_0t0 xa_x1 0.5f
* plates, trim
C3 xa_xc1_xbank_plate0__a_3_0t0 VSS__label3xt1 3e-16
* plates, logic
C4 ph1__label9xt8 xa_b1__a_2_0t0 4e-16
* plates, trim, logic
C5 en_0__a_1_0t0 xb_xc2_xbank_plate1 2e-16
* logic
C6 xphases_first__a_7_0t0 VDD__label2xn1 1e-16
* all only
C7 VIN VOUT__label1xn5 7e-16
* plates, bottom_vss
C8 XB_B2__A_5_0T0 vss 6e-16
* plates, bottom_top
C9 xb_x2__a_3_0t0 xb_b2__a_5_0t0
+ 1.5e-15
* all only
C10 xa_w1__w_1_0t0 VOUT 8e-16
.ends meksc_tree_pump
