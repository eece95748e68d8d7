* ------------------------------------------------------------------------------
* tests/cases/trim_stub_unsettled.sp
* Stand-in trim point that never settles.
* ------------------------------------------------------------------------------

.param vlogic = 1.8
.csparam code_value = {code}
.csparam load_amps  = {load}

vdrain  drain   0    1.0
vgate   gate    0    0
xdut    drain gate 0  stub_pump

.control
tran 0.1u 2u
echo "trim: VOUT not settled within 8 blocks"
.endc

.end
