* ------------------------------------------------------------------------------
* tests/cases/stand_in_garbled_pump.spice
* Linear stand-in with its resistor line cut short.
* ------------------------------------------------------------------------------

.param pump_gain = 3
.param pump_ohm  = 10k

.subckt meksc_tree_pump VIN VOUT VDD VSS CLK TRIM_3 TRIM_2 TRIM_1 TRIM_0
eladder  source  VSS   VIN  VSS  {pump_gain}
rseries  source  VOUT
.ends meksc_tree_pump

.subckt meksc_reservoir VOUT VSS
cplates  VOUT  VSS  100p
.ends meksc_reservoir
