* ------------------------------------------------------------------------------
* benches/phases.sp
* Non-overlap gap at the power-switch gates, 20 uA.
* ------------------------------------------------------------------------------

.param vlogic = 1.8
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

* A tight truncation error keeps the gate edges fine at a coarse step. At
* tt it read 4.06 ns at this step against 4.01 ns at a 0.05 ns step.
.option trtol=1

* ------------------------------------------------------------------------------
* Warm-up, then the gap
* ------------------------------------------------------------------------------

* The gap belongs to the phase generator in the VDD domain, and VOUT starts
* near its loaded level, so five cycles of warm-up stand in for the settled
* point. On the extracted converter this keeps a run near 1 us of simulated
* time. The gap is read on the sixth cycle. It runs from the opening gate's
* 90 percent point toward off to the closing gate's 10 percent point toward
* on. NMOS gates (PH1, PH2) are on high, PMOS gates (PH1B, PH2B) on low, and
* all swing 0 to VDD.

.control
set num_threads = 1

let period = 200e-9
let start  = 5 * period
let stop   = start + period
tran 1n $&stop

let rail = v(vlogic)
let low  = 0.1 * rail[length(rail) - 1]
let high = 0.9 * rail[length(rail) - 1]

* CLK rises at the cycle start, phase 2 opens and phase 1 closes
meas tran p2_off   when v(xdut.ph2)=$&low   fall=1 from=$&start
meas tran p2b_off  when v(xdut.ph2b)=$&high rise=1 from=$&start
meas tran p1_on    when v(xdut.ph1)=$&low   rise=1 from=$&start
meas tran p1b_on   when v(xdut.ph1b)=$&high fall=1 from=$&start

* CLK falls half a cycle later, phase 1 opens and phase 2 closes
let half = start + period / 2
meas tran p1_off   when v(xdut.ph1)=$&low   fall=1 from=$&half
meas tran p1b_off  when v(xdut.ph1b)=$&high rise=1 from=$&half
meas tran p2_on    when v(xdut.ph2)=$&low   rise=1 from=$&half
meas tran p2b_on   when v(xdut.ph2b)=$&high fall=1 from=$&half

* Least and greatest of two by (a + b -/+ |a - b|) / 2, on vectors, since
* a substituted time keeps only six digits
let closed  = (p1_on + p1b_on - abs(p1_on - p1b_on)) / 2
let opened  = (p2_off + p2b_off + abs(p2_off - p2b_off)) / 2
let rising  = closed - opened
let closed  = (p2_on + p2b_on - abs(p2_on - p2b_on)) / 2
let opened  = (p1_off + p1b_off + abs(p1_off - p1b_off)) / 2
let falling = closed - opened
let gap_ns  = (rising + falling - abs(rising - falling)) / 2 * 1e9
echo "gap_ns = $&gap_ns"
.endc

.end
