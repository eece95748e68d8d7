* ------------------------------------------------------------------------------
* tests/cases/wiring_stub_broken.sp
* Stand-in trim point of the wiring study that ngspice cannot run.
* ------------------------------------------------------------------------------

vone    one     0    1
xone    one     0    wiring_no_such_cell

.control
tran 0.1u 1u
.endc

.end
