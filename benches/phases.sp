* ------------------------------------------------------------------------------
* benches/phases.sp
* Non-overlap gap at the power-switch gates, 20 uA.
* ------------------------------------------------------------------------------

* meksc.phases writes the run deck, with the header and cells of the run and
* the kit's logic supply vlogic after the title, and the control block for
* the kit's switch gates before .end.

.param code   = 8

* ------------------------------------------------------------------------------
* Supplies, clock and code
* ------------------------------------------------------------------------------

vin     vin     0    {vdd}
vlogic  vlogic  0    {vlogic}
vclk    clk     0    pulse(0 {vlogic} 0 1n 1n 99n 200n)

vtrim3  trim3   0    {vlogic * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2  trim2   0    {vlogic * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1  trim1   0    {vlogic * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0  trim0   0    {vlogic * (code - 2 * floor(code / 2))}

* ------------------------------------------------------------------------------
* Converter, reservoir and load
* ------------------------------------------------------------------------------

xdut    vin vout vlogic 0 clk trim3 trim2 trim1 trim0  meksc_tree_pump
xres    vout 0  meksc_reservoir
iload   vout    0    dc 20u

.ic v(vout)=1.57

* A tight truncation error keeps the gate edges fine at the coarse 1 ns
* step of the run. At tt it read 4.06 ns at that step against 4.01 ns at a
* 0.05 ns step.
.option trtol=1

.end
