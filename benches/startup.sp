* ------------------------------------------------------------------------------
* benches/startup.sp
* Start from all nodes at 0 V, code 0, no load.
* ------------------------------------------------------------------------------

.param code   = 0

* ------------------------------------------------------------------------------
* Supplies, clock and code
* ------------------------------------------------------------------------------

* vlogic is the kit's VDD, from the supplies.sp that the configuration includes
* VIN and VDD rise together over 1 us; the clock starts once VDD is up
vin     vin     0    pwl(0 0 1u {vdd})
vlogic  vlogic  0    pwl(0 0 1u {vlogic})
vclk    clk     0    pulse(0 {vlogic} 1u 1n 1n 99n 200n)

vtrim3  trim3   0    {vlogic * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2  trim2   0    {vlogic * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1  trim1   0    {vlogic * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0  trim0   0    {vlogic * (code - 2 * floor(code / 2))}

* ------------------------------------------------------------------------------
* Converter and reservoir
* ------------------------------------------------------------------------------

xdut    vin vout vlogic 0 clk trim3 trim2 trim1 trim0  meksc_tree_pump
xres    vout 0  meksc_reservoir

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* vout_end is the mean over the last cycle before 20 us. t90_us is the first
* time VOUT reaches 90 percent of vout_end.

* The trapezoidal rule is damped. Undamped at this step it rings at the small
* logic nodes and reads them 0.1 V past the rails, which gear at a 0.1 ns
* step does not show.
.option xmu=0.4

.control
set num_threads = 1

tran 5n 20u uic

* Node voltages for meksc.checks.voltage, which signoff runs after the deck
* and which deletes them after a pass. allv drops the source currents, and
* the inner body nodes of the MOS models make up most of the 150 MB.
write voltages.raw allv

meas tran vout_last avg v(vout) from=19.8u to=20u
let vout_end = vout_last
let level    = 0.9 * vout_end
meas tran t90 when v(vout)=$&level rise=1
let t90_us   = t90 * 1e6
echo "vout_end = $&vout_end"
echo "t90_us = $&t90_us"
.endc

.end
