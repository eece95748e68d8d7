* ------------------------------------------------------------------------------
* tests/cases/session_rc.sp
* RC low-pass for the stepped ngspice session.
* ------------------------------------------------------------------------------

vin     in      0    pulse(0 1 0 1n 1n 99n 200n)
rseries in      out  1k
cload   out     0    1p

.end
