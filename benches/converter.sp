* ------------------------------------------------------------------------------
* benches/converter.sp
* Converter bench for settled points along one transient.
* ------------------------------------------------------------------------------

* meksc.settle writes the run deck, with the header and cells of the run and
* .param lines for the logic supply, code, load and preset after the title,
* and the flying node presets for the netlist before .end. The trim and load
* commands then step it through their points.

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
iload   vout    0    dc {load}

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------

* At the start of each point VOUT and the flying nodes are forced for 20 ns
* to their predicted levels through 1 Ohm, which sets the reservoir and the
* flying capacitors at once. The switches are open otherwise.
.ic v(vout)={preset}

vpon    preset_on 0  dc 0
spvout  vout    vpvout  preset_on 0  preset
vpvout  vpvout  0    dc {preset}
.model  preset  sw   vt=0.5 vh=0.1 ron=1 roff=1e12

.end
