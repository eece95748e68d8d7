voltage check case in both raw formats
* ------------------------------------------------------------------------------
* tests/cases/voltage_binary.sp
* Resistor stand-in of voltage_pair, written as binary and ascii raw files.
* ------------------------------------------------------------------------------

* The check reads this deck's x line with the MOS voltage_pair of
* voltage_cells.spice. ngspice runs the stand-in below, which the check skips.

vhigh   high    0    pwl(0 0 1u 1.9 2u 1.9)
vlow    low     0    0.3

xdut    high low 0   voltage_pair

.subckt voltage_pair HIGH LOW VSS
r1      HIGH    mid  1k
r2      mid     VSS  1k
.ends voltage_pair

.control
set num_threads = 1
tran 10n 2u
write voltage_binary.raw allv
set filetype = ascii
write voltage_ascii.raw allv
.endc

.end
