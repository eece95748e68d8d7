* ------------------------------------------------------------------------------
* tests/cases/trim_weight_extracted_cut_first.spice
* Test case, extracted pump with the first bit 2 plate cut.
* ------------------------------------------------------------------------------

* trim_weight_extracted.spice without Rw33, so the two units on xc1_P2__t1
* are cut off the plate that the bit 2 switches of bank xc1 reach.

.subckt tw_pump VIN VOUT VDD VSS CLK TRIM_2 TRIM_1 TRIM_0
X0 ENB_0__t0 TRIM_0__t0 VDD__t0 VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X1 ENB_0__t0 TRIM_0__t0 VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 EN_0__t0 ENB_0__t0 VDD__t0 VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X3 EN_0__t0 ENB_0__t0 VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 ENB_1__t0 TRIM_1__t0 VDD__t0 VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X5 ENB_1__t0 TRIM_1__t0 VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 EN_1__t0 ENB_1__t0 VDD__t0 VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X7 EN_1__t0 ENB_1__t0 VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 ENB_2__t0 TRIM_2__t0 VDD__t0 VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X9 ENB_2__t0 TRIM_2__t0 VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X10 EN_2__t0 ENB_2__t0 VDD__t0 VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X11 EN_2__t0 ENB_2__t0 VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X12 CLKB CLK VDD__t0 VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X13 CLKB CLK VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X14 X1 CLK VIN VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X15 X2 CLKB X1 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X16 VOUT CLK X2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X17 B1 CLKB VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X18 B2 CLK VSS__t0 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X19 X1 B1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X20 X2 B2 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X21 X1__t1 xc1_P0 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X22 xc1_P0__t0 EN_0__t1 B1 VSS__t1 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X23 xc1_P0__t0 ENB_0__t1 B1 VDD__t1 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X24 xc1_P0__t0 EN_0__t1 X1 VDD__t1 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X25 X1__t1 xc1_P1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X26 X1__t1 xc1_P1__t1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X27 xc1_P1__t0 EN_1__t1 B1 VSS__t1 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X28 xc1_P1__t0 ENB_1__t1 B1 VDD__t1 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X29 xc1_P1__t0 EN_1__t1 X1 VDD__t1 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X30 X1__t1 xc1_P2 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X31 X1__t1 xc1_P2 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X32 X1__t1 xc1_P2__t1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X33 X1__t1 xc1_P2__t1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X34 xc1_P2__t0 EN_2__t1 B1 VSS__t1 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X35 xc1_P2__t0 ENB_2__t1 B1 VDD__t1 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X36 xc1_P2__t0 EN_2__t1 X1 VDD__t1 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X37 X2__t1 xc2_P0 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X38 xc2_P0__t0 EN_0__t2 B2 VSS__t2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X39 xc2_P0__t0 ENB_0__t2 B2 VDD__t2 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X40 xc2_P0__t0 EN_0__t2 X2 VDD__t2 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X41 X2__t1 xc2_P1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X42 X2__t1 xc2_P1__t1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X43 xc2_P1__t0 EN_1__t2 B2 VSS__t2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X44 xc2_P1__t0 ENB_1__t2 B2 VDD__t2 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X45 xc2_P1__t0 EN_1__t2 X2 VDD__t2 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X46 X2__t1 xc2_P2 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X47 X2__t1 xc2_P2 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X48 X2__t1 xc2_P2__t1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X49 X2__t1 xc2_P2__t1 sky130_fd_pr__cap_mim_m3_1 l=18.1 w=18.1
X50 xc2_P2__t0 EN_2__t2 B2 VSS__t2 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X51 xc2_P2__t0 ENB_2__t2 B2 VDD__t2 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X52 xc2_P2__t0 EN_2__t2 X2 VDD__t2 sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Rw0 TRIM_0 TRIM_0__t0 212.4
Rw1 ENB_0 ENB_0__t0 96.3
Rw2 ENB_0 ENB_0__t1 1840.2
Rw3 ENB_0__t1 ENB_0__t2 355.7
Rw4 EN_0 EN_0__t0 101.8
Rw5 EN_0 EN_0__t1 1795.6
Rw6 EN_0__t1 EN_0__t2 349.2
Rw7 TRIM_1 TRIM_1__t0 212.4
Rw8 ENB_1 ENB_1__t0 96.3
Rw9 ENB_1 ENB_1__t1 1840.2
Rw10 ENB_1__t1 ENB_1__t2 355.7
Rw11 EN_1 EN_1__t0 101.8
Rw12 EN_1 EN_1__t1 1795.6
Rw13 EN_1__t1 EN_1__t2 349.2
Rw14 TRIM_2 TRIM_2__t0 212.4
Rw15 ENB_2 ENB_2__t0 96.3
Rw16 ENB_2 ENB_2__t1 1840.2
Rw17 ENB_2__t1 ENB_2__t2 355.7
Rw18 EN_2 EN_2__t0 101.8
Rw19 EN_2 EN_2__t1 1795.6
Rw20 EN_2__t1 EN_2__t2 349.2
Rw21 VDD VDD__t0 3.41
Rw22 VDD VDD__t1 5.87
Rw23 VDD__t1 VDD__t2 2.15
Rw24 VSS VSS__t0 2.96
Rw25 VSS VSS__t1 5.02
Rw26 VSS__t1 VSS__t2 1.93
Rw27 X1 X1__t1 0.412
Rw28 X2 X2__t1 0.409
Rw29 xc1_P0 xc1_P0__t0 4.73
Rw30 xc1_P1 xc1_P1__t0 4.73
Rw31 xc1_P1 xc1_P1__t1 0.861
Rw32 xc1_P2 xc1_P2__t0 4.73
Rw34 xc2_P0 xc2_P0__t0 4.73
Rw35 xc2_P1 xc2_P1__t0 4.73
Rw36 xc2_P1 xc2_P1__t1 0.861
Rw37 xc2_P2 xc2_P2__t0 4.73
Rw38 xc2_P2 xc2_P2__t1 0.861
Cw0 X1__t1 xc1_P0 6.67e-13
Cw1 VSS xc1_P0__t0 1.87e-16
Cw2 VSS xc1_P1__t0 1.87e-16
Cw3 VSS xc1_P2__t0 1.87e-16
Cw4 B1 VSS 2.94e-13
Cw5 X1__t1 VSS 2.63e-14
Cw6 VSS xc2_P0__t0 1.87e-16
Cw7 VSS xc2_P1__t0 1.87e-16
Cw8 VSS xc2_P2__t0 1.87e-16
Cw9 B2 VSS 2.94e-13
Cw10 X2__t1 VSS 2.63e-14
Cw11 EN_0__t1 VSS 3.12e-16
Cw12 ENB_0__t1 VDD__t1 2.85e-16
Cw13 EN_1__t1 VSS 3.12e-16
Cw14 ENB_1__t1 VDD__t1 2.85e-16
Cw15 EN_2__t1 VSS 3.12e-16
Cw16 ENB_2__t1 VDD__t1 2.85e-16
.ends tw_pump
