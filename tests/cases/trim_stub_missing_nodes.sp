* ------------------------------------------------------------------------------
* tests/cases/trim_stub_missing_nodes.sp
* Stand-in trim point that writes no node voltages.
* ------------------------------------------------------------------------------

* The output follows the code as 1.45 V + 10 mV per step, with IIN three
* times the load and IDD at 2 uA. One device of the stand-in cell holds
* 1.0 V across its drain and source for the device voltage check.

.param vlogic = 1.8
.param stress = 1.0
.csparam code_value  = {code}
.csparam load_amps   = {load}
.csparam write_nodes = {nodes}

vdrain  drain   0    {stress}
vgate   gate    0    0
xdut    drain gate 0  stub_pump

.control
tran 0.1u 2u
let point_vout   = 1.45 + 0.01 * code_value
let point_iin    = 3 * load_amps
let point_idd    = 2e-6
let point_ripple = 0.005
let point_blocks = 3
let point_time   = 6e-6
echo "point_vout = $&point_vout"
echo "point_iin = $&point_iin"
echo "point_idd = $&point_idd"
echo "point_ripple = $&point_ripple"
echo "point_blocks = $&point_blocks"
echo "point_time = $&point_time"
.endc

.end
