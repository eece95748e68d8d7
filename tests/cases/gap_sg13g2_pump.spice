* ------------------------------------------------------------------------------
* tests/cases/gap_sg13g2_pump.spice
* Phases and both branches' gates of an SG13G2 converter.
* ------------------------------------------------------------------------------

* Phase 1 gates turn on 6 ns into the 200 ns cycle and off at 102 ns, phase 2
* gates on at 106 ns and off 1 ns into the next cycle. With 2 ns edges each
* pair reads 1.6 ns under its edge times, 3.4 ns on the rising CLK edge and
* 2.4 ns on the falling one. PH1 and PH2 swing to VDD, the branch gates to
* VHI, G1 and G2 on low and G0 on high.

.param ph1_on     = 6n
.param ph1_off    = 102n
.param ph2_on     = 106n
.param ph2_off    = 201n
.param a_g1_on    = 6n
.param a_g1_off   = 102n
.param a_g0_on    = 106n
.param a_g0_off   = 201n
.param a_g2_on    = 106n
.param a_g2_off   = 201n
.param b_g1_on    = 106n
.param b_g1_off   = 201n
.param b_g0_on    = 6n
.param b_g0_off   = 102n
.param b_g2_on    = 6n
.param b_g2_off   = 102n
.param b_g2_low   = 0
.param gate_edge  = 2n
.param vhi_level  = 2.25

* A gate that is on high rises at its on time, one that is on low falls
.subckt meksc_stand_in_branch VHI VSS g0_on=0 g0_off=0 g1_on=0 g1_off=0 g2_on=0 g2_off=0 g2_low=0
vg0  G0  VSS  pulse(0            {vhi_level}  {g0_on}  {gate_edge}  {gate_edge}  {g0_off - g0_on - gate_edge}  200n)
vg1  G1  VSS  pulse({vhi_level}  0            {g1_on}  {gate_edge}  {gate_edge}  {g1_off - g1_on - gate_edge}  200n)
vg2  G2  VSS  pulse({vhi_level}  {g2_low}     {g2_on}  {gate_edge}  {gate_edge}  {g2_off - g2_on - gate_edge}  200n)
.ends meksc_stand_in_branch

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
vsource  source  VSS   1.5
rseries  source  VOUT  10k
vvhi     VHI     VSS   {vhi_level}

vph1   PH1   VSS  pulse(0  {vlogic}  {ph1_on}  {gate_edge}  {gate_edge}  {ph1_off - ph1_on - gate_edge}  200n)
vph2   PH2   VSS  pulse(0  {vlogic}  {ph2_on}  {gate_edge}  {gate_edge}  {ph2_off - ph2_on - gate_edge}  200n)

xa
+ VHI VSS
+ meksc_stand_in_branch
+ g0_on={a_g0_on} g0_off={a_g0_off} g1_on={a_g1_on} g1_off={a_g1_off} g2_on={a_g2_on} g2_off={a_g2_off}

xb
+ VHI VSS
+ meksc_stand_in_branch
+ g0_on={b_g0_on} g0_off={b_g0_off} g1_on={b_g1_on} g1_off={b_g1_off} g2_on={b_g2_on} g2_off={b_g2_off}
+ g2_low={b_g2_low}
.ends meksc_tree_pump

.subckt meksc_reservoir VOUT VSS
cplates  VOUT  VSS  100p
.ends meksc_reservoir
