* ------------------------------------------------------------------------------
* tests/cases/phases_garbled.sp
* Phases body with its reservoir line cut short.
* ------------------------------------------------------------------------------

.param code   = 8

vin     vin     0    {vdd}
vlogic  vlogic  0    {vlogic}
vclk    clk     0    pulse(0 {vlogic} 0 1n 1n 99n 200n)

vtrim3  trim3   0    0
vtrim2  trim2   0    0
vtrim1  trim1   0    0
vtrim0  trim0   0    {vlogic}

xdut    vin vout vlogic 0 clk trim3 trim2 trim1 trim0  meksc_tree_pump
xres    vout
iload   vout    0    dc 20u

.end
