* ------------------------------------------------------------------------------
* tests/cases/wiring_stand_in_cells.spice
* Ideal pump, net holders and MiM for wiring points.
* ------------------------------------------------------------------------------

.param pump_base = 1.65
.param pump_step = 0.01
.param pump_ohm  = 10k
.param pump_ramp = 0

* The source of stand_in_trim_parts.spice. It gives pump_base + pump_step *
* code, less the drop across pump_ohm, and rises by pump_ramp volts a
* second, 1.45 V + 10 mV per code at 20 uA as it stands. IIN is three times
* the output current and IDD 2 uA.

.subckt wiring_ideal_pump VIN VOUT VDD VSS TRIM_3 TRIM_2 TRIM_1 TRIM_0
bsource  source  VSS    v = {pump_base} + {pump_ramp} * time + {pump_step} * (
+    (v(TRIM_3) > 0.9 ? 8 : 0) + (v(TRIM_2) > 0.9 ? 4 : 0) + (v(TRIM_1) > 0.9 ? 2 : 0) + (v(TRIM_0) > 0.9 ? 1 : 0))
rseries  source  sense  {pump_ohm}
vsense   sense   VOUT   0
fdrawn   VIN     VSS    vsense  3
rlogic   VDD     VSS    900k
.ends wiring_ideal_pump

* A generator net that the ideal pump lacks, such as a flying node, sits on
* its own capacitor and a path to VSS for the operating point. The presets
* reach the flying nodes and nothing else.

.subckt wiring_net NET VSS
cnet     NET     VSS    1p
rnet     NET     VSS    1meg
.ends wiring_net

* MiM at 2 fF/um2, w and l in um

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cplates  c0      c1     {2e-15 * w * l}
.ends sky130_fd_pr__cap_mim_m3_1
