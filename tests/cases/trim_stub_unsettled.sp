* ------------------------------------------------------------------------------
* tests/cases/trim_stub_unsettled.sp
* Stand-in trim point that never settles.
* ------------------------------------------------------------------------------

.param vlogic = 1.8
.csparam code_value = {code}
.csparam load_amps  = {load}

vtie    tie     0    0
rtie    tie     0    1k

.control
op
echo "trim: VOUT not settled within 8 blocks"
.endc

.end
