* ------------------------------------------------------------------------------
* tests/cases/trim_weight_lsb2_bit1_under_first.spice
* First bank has 3 units on bit 1.
* ------------------------------------------------------------------------------

.subckt tw_inverter A Y VHI VSS
xp  Y  A  VHI  VHI  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
xn  Y  A  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
.ends tw_inverter

.subckt tw_shifter IN OUT OUTB VDD VSS
xfirst   IN    OUTB  VDD  VSS  tw_inverter
xsecond  OUTB  OUT   VDD  VSS  tw_inverter
.ends tw_shifter

.subckt tw_bank_a TOP BOT EN_3 EN_2 EN_1 EN_0 ENB_3 ENB_2 ENB_1 ENB_0 VDD VSS

xunit0_0   TOP  P0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit0_1   TOP  P0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xenable_n0  P0  EN_0   BOT  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
xenable_p0  P0  ENB_0  BOT  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
xtie0       P0  EN_0   TOP  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15

xunit1_0   TOP  P1  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit1_1   TOP  P1  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit1_2   TOP  P1  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xenable_n1  P1  EN_1   BOT  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
xenable_p1  P1  ENB_1  BOT  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
xtie1       P1  EN_1   TOP  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15

xunit2_0   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_1   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_2   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_3   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_4   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_5   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_6   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_7   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xenable_n2  P2  EN_2   BOT  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
xenable_p2  P2  ENB_2  BOT  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
xtie2       P2  EN_2   TOP  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15

xunit3_0   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_1   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_2   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_3   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_4   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_5   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_6   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_7   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_8   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_9   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_10  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_11  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_12  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_13  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_14  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_15  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xenable_n3  P3  EN_3   BOT  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
xenable_p3  P3  ENB_3  BOT  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
xtie3       P3  EN_3   TOP  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
.ends tw_bank_a

.subckt tw_bank_b TOP BOT EN_3 EN_2 EN_1 EN_0 ENB_3 ENB_2 ENB_1 ENB_0 VDD VSS

xunit0_0   TOP  P0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit0_1   TOP  P0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xenable_n0  P0  EN_0   BOT  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
xenable_p0  P0  ENB_0  BOT  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
xtie0       P0  EN_0   TOP  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15

xunit1_0   TOP  P1  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit1_1   TOP  P1  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit1_2   TOP  P1  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit1_3   TOP  P1  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xenable_n1  P1  EN_1   BOT  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
xenable_p1  P1  ENB_1  BOT  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
xtie1       P1  EN_1   TOP  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15

xunit2_0   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_1   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_2   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_3   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_4   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_5   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_6   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit2_7   TOP  P2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xenable_n2  P2  EN_2   BOT  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
xenable_p2  P2  ENB_2  BOT  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
xtie2       P2  EN_2   TOP  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15

xunit3_0   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_1   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_2   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_3   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_4   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_5   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_6   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_7   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_8   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_9   TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_10  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_11  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_12  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_13  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_14  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xunit3_15  TOP  P3  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xenable_n3  P3  EN_3   BOT  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
xenable_p3  P3  ENB_3  BOT  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
xtie3       P3  EN_3   TOP  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
.ends tw_bank_b

.subckt tw_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
xshift0  TRIM_0  EN_0  ENB_0  VDD  VSS  tw_shifter
xshift1  TRIM_1  EN_1  ENB_1  VDD  VSS  tw_shifter
xshift2  TRIM_2  EN_2  ENB_2  VDD  VSS  tw_shifter
xshift3  TRIM_3  EN_3  ENB_3  VDD  VSS  tw_shifter

xclock  CLK   CLKB  VDD  VSS  tw_inverter
xs0     X1    CLK   VIN  VSS  sky130_fd_pr__nfet_01v8  w=2  l=0.15
xs1     X2    CLKB  X1   VSS  sky130_fd_pr__nfet_01v8  w=2  l=0.15
xs2     VOUT  CLK   X2   VSS  sky130_fd_pr__nfet_01v8  w=2  l=0.15
xdown1  B1    CLKB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=0.15
xdown2  B2    CLK   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=0.15

xmain1  X1  B1  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xmain2  X2  B2  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1

xc1  X1  B1  EN_3  EN_2  EN_1  EN_0  ENB_3  ENB_2  ENB_1  ENB_0  VDD  VSS  tw_bank_a
xc2  X2  B2  EN_3  EN_2  EN_1  EN_0  ENB_3  ENB_2  ENB_1  ENB_0  VDD  VSS  tw_bank_b
.ends tw_pump
