* ------------------------------------------------------------------------------
* tests/cases/phases_gate_pump.spice
* Four switch gates on hand-placed edges, resistive VOUT.
* ------------------------------------------------------------------------------

.param ph1_on     = 5n
.param ph1_off    = 102n
.param ph1b_on    = 6n
.param ph1b_off   = 101n
.param ph2_on     = 106n
.param ph2_off    = 202n
.param ph2b_on    = 107n
.param ph2b_off   = 203n
.param ph1_swing  = 1
.param ph1b_swing = 1
.param ph2_swing  = 1
.param ph2b_swing = 1
.param gate_edge  = 2n

* Times are edge starts within the 200 ns cycle. Phase 2 turns off early in
* the next cycle, hence its turn-off times past 200 ns. A swing under 1
* leaves the gate short of its on-level.

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
vsource  source  VSS   1.5
rseries  source  VOUT  10k

vph1   ph1   VSS  pulse(0         {ph1_swing * vlogic}         {ph1_on}   {gate_edge}  {gate_edge}  {ph1_off  - ph1_on  - gate_edge}  200n)
vph1b  ph1b  VSS  pulse({vlogic}  {(1 - ph1b_swing) * vlogic}  {ph1b_on}  {gate_edge}  {gate_edge}  {ph1b_off - ph1b_on - gate_edge}  200n)
vph2   ph2   VSS  pulse(0         {ph2_swing * vlogic}         {ph2_on}   {gate_edge}  {gate_edge}  {ph2_off  - ph2_on  - gate_edge}  200n)
vph2b  ph2b  VSS  pulse({vlogic}  {(1 - ph2b_swing) * vlogic}  {ph2b_on}  {gate_edge}  {gate_edge}  {ph2b_off - ph2b_on - gate_edge}  200n)
.ends meksc_tree_pump

.subckt meksc_reservoir VOUT VSS
cplates  VOUT  VSS  100p
.ends meksc_reservoir
