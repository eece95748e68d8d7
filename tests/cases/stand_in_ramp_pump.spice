* ------------------------------------------------------------------------------
* tests/cases/stand_in_ramp_pump.spice
* VOUT as a clipped ramp, independent of load.
* ------------------------------------------------------------------------------

.param ramp_start = 1.70
.param ramp_slope = 0
.param ramp_begin = 0
.param ramp_stop  = 100u

* The source holds VOUT itself, so neither the load nor the preset switch
* moves it. It starts at the load bench's .ic value.

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
bramp  VOUT  VSS  v = {ramp_start} + {ramp_slope} * max(0, min(time, {ramp_stop}) - {ramp_begin})
.ends meksc_tree_pump

.subckt meksc_reservoir VOUT VSS
cplates  VOUT  VSS  100p
.ends meksc_reservoir
