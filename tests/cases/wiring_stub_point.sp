* ------------------------------------------------------------------------------
* tests/cases/wiring_stub_point.sp
* Stand-in trim point of the wiring study that prints fixed figures.
* ------------------------------------------------------------------------------

* VOUT is 1.45 V + 10 mV per code step, IIN three times the load and IDD
* 2 uA. The converter and reservoir of the run are included but left out.

.csparam code_value = {code}
.csparam load_amps  = {load}

vone    one     0    1
rone    one     0    1k

.control
tran 0.1u 1u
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
