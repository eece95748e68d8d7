voltage check case with the pieces of an extracted cell
* ------------------------------------------------------------------------------
* tests/cases/voltage_pieces.sp
* Resistor stand-in of the extracted voltage_pair, run by ngspice.
* ------------------------------------------------------------------------------

* The check reads this deck's x line with the MOS voltage_pair of
* voltage_extracted_cells.spice. ngspice runs the stand-in below, whose
* nodes are the pieces of that cell, so the raw file holds them as ngspice
* names them.

vhigh   high    0    pwl(0 0 1u 1.9 2u 1.9)
vlow    low     0    0.3

xdut    high low 0   voltage_pair

.subckt voltage_pair HIGH LOW VSS
rw0     HIGH      HIGH__t0  10
rw1     LOW       LOW__t0   10
rw2     LOW       LOW__t1   10
rw3     VSS       VSS__t0   10
rw4     VSS       VSS__t1   10
r1      HIGH__t0  mid       1k
r2      mid       VSS__t1   1k
r3      LOW__t0   VSS__t0   100k
.ends voltage_pair

.control
set num_threads = 1
tran 10n 2u
write voltage_pieces.raw allv
.endc

.end
