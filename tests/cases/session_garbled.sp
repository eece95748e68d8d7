* ------------------------------------------------------------------------------
* tests/cases/session_garbled.sp
* RC low-pass with its resistor line cut short.
* ------------------------------------------------------------------------------

vin     in      0    pulse(0 1 0 1n 1n 99n 200n)
rseries in      out
cload   out     0    1p

.end
