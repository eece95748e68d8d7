* ------------------------------------------------------------------------------
* tests/cases/stand_in_phase_pump.spice
* Fixed gate waveforms and a resistive VOUT.
* ------------------------------------------------------------------------------

.param ph1_on     = 5n
.param ph1_off    = 102n
.param ph1b_on    = 6n
.param ph1b_off   = 104n
.param ph2_on     = 107n
.param ph2_off    = 202n
.param ph2b_on    = 108n
.param ph2b_off   = 203n
.param phase_edge = 1n

* Times are edge starts within a 200 ns cycle. Phase 2 turns off early in
* the next cycle, hence its turn-off times past 200 ns.

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
vsource  source  VSS   1.8
rseries  source  VOUT  10k

vph1   ph1   VSS  pulse(0   1.8  {ph1_on}   {phase_edge}  {phase_edge}  {ph1_off  - ph1_on  - phase_edge}  200n)
vph1b  ph1b  VSS  pulse(1.8 0    {ph1b_on}  {phase_edge}  {phase_edge}  {ph1b_off - ph1b_on - phase_edge}  200n)
vph2   ph2   VSS  pulse(0   1.8  {ph2_on}   {phase_edge}  {phase_edge}  {ph2_off  - ph2_on  - phase_edge}  200n)
vph2b  ph2b  VSS  pulse(1.8 0    {ph2b_on}  {phase_edge}  {phase_edge}  {ph2b_off - ph2b_on - phase_edge}  200n)
.ends meksc_tree_pump

.subckt meksc_reservoir VOUT VSS
cplates  VOUT  VSS  100p
.ends meksc_reservoir
