* ------------------------------------------------------------------------------
* tests/cases/wiring_stub_unsettled.sp
* Stand-in trim point of the wiring study that does not settle.
* ------------------------------------------------------------------------------

vone    one     0    1
rone    one     0    1k

.control
tran 0.1u 1u
echo "trim: VOUT not settled within 16 blocks"
.endc

.end
