* ------------------------------------------------------------------------------
* tests/cases/stand_in_trim_parts.spice
* Ideal parts of the stand-in trimmed pump cells.
* ------------------------------------------------------------------------------

.param pump_base    = 1.65
.param pump_step    = 0.01
.param pump_ohm     = 10k
.param pump_ramp    = 0
.param pump_stop    = 1
.param pump_weights = 0
.param pump_stress  = 1.0

* The parts sit in the run's header, so that the cells file holds only x
* instances, as the device voltage check reads it. The source gives
* pump_base + pump_step * code, less the drop across pump_ohm, and rises by
* pump_ramp volts a second. pump_weights = 1 reverses the order of the trim
* bits. IIN is three times the output current and IDD 2 uA.

.subckt stand_in_trim_source VIN VOUT VDD VSS TRIM_3 TRIM_2 TRIM_1 TRIM_0
bsource  source  VSS  v = {pump_base} + {pump_ramp} * min(time, {pump_stop}) + {pump_step} * (
+    (v(TRIM_3) > 0.9 ? ({pump_weights} > 0 ? 1 : 8) : 0) + (v(TRIM_2) > 0.9 ? ({pump_weights} > 0 ? 2 : 4) : 0)
+  + (v(TRIM_1) > 0.9 ? ({pump_weights} > 0 ? 4 : 2) : 0) + (v(TRIM_0) > 0.9 ? ({pump_weights} > 0 ? 8 : 1) : 0))
rseries  source  sense  {pump_ohm}
vsense   sense   VOUT   0
fdrawn   VIN     VSS    vsense  3
rlogic   VDD     VSS    900k
.ends stand_in_trim_source

.subckt stand_in_node NODE VSS
cnode    NODE    VSS    1p
rnode    NODE    VSS    1meg
.ends stand_in_node

.subckt stand_in_stress NODE VSS
vstress  NODE    VSS    {pump_stress}
.ends stand_in_stress

.subckt stand_in_plates VOUT VSS
cplates  VOUT    VSS    100p
.ends stand_in_plates
