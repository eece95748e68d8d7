* ------------------------------------------------------------------------------
* tests/cases/phases_branch_pump.spice
* Plate driver phases and one branch's gates on a 2.4 V VHI.
* ------------------------------------------------------------------------------

.param ph1_on     = 6n
.param ph1_off    = 102n
.param ph2_on     = 106n
.param ph2_off    = 201n
.param g1_on      = 5n
.param g1_off     = 101n
.param g0_on      = 107n
.param g0_off     = 202n
.param gate_edge  = 2n
.param vhi_level  = 2.4

* PH1 and PH2 swing to VDD, and the gates G0 (NMOS, phase 2) and G1 (PMOS,
* phase 1) inside the branch to VHI, as on SG13G2. Times are edge starts
* within the 200 ns cycle.

.subckt meksc_stand_in_branch VHI VSS
vg0  G0  VSS  pulse(0            {vhi_level}  {g0_on}  {gate_edge}  {gate_edge}  {g0_off - g0_on - gate_edge}  200n)
vg1  G1  VSS  pulse({vhi_level}  0            {g1_on}  {gate_edge}  {gate_edge}  {g1_off - g1_on - gate_edge}  200n)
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
.ends meksc_tree_pump

.subckt meksc_reservoir VOUT VSS
cplates  VOUT  VSS  100p
.ends meksc_reservoir
