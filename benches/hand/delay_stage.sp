* ------------------------------------------------------------------------------
* benches/hand/delay_stage.sp
* One pair of delay-chain stages, slow fall then slow rise.
* ------------------------------------------------------------------------------

* Not a signoff bench. tests/test_hand_figures.py adds the kit's models and the
* converter netlist after the title line, then runs it in ngspice at tt. The
* pair sits between a pair before it, which shapes its input edge, and a
* stage after it as its load, as inside the chain.

.param vlogic = 1.8

vlogic  vlogic  0    {vlogic}
vclk    clk     0    pulse(0 {vlogic} 1n 0.2n 0.2n 24.8n 50n)

xfall0  clk     n0     vlogic 0  meksc_delay_fall
xrise0  n0      edge   vlogic 0  meksc_delay_rise
xfall1  edge    middle vlogic 0  meksc_delay_fall
xrise1  middle  out    vlogic 0  meksc_delay_rise
xload   out     load   vlogic 0  meksc_delay_fall

.control
set num_threads = 1
tran 2p 100n

let half = 0.5 * v(vlogic)[0]
meas tran pair trig v(edge) val=$&half rise=2 targ v(out) val=$&half rise=2
let pair_ns = pair * 1e9
echo "pair_ns = $&pair_ns"
.endc

.end
