* ------------------------------------------------------------------------------
* benches/hand/delay_stage.sp
* One delay-chain stage between two of its kind.
* ------------------------------------------------------------------------------

* Not a signoff bench. tests/test_hand_figures.py adds the kit's models and the
* converter netlist after the title line, then runs it in ngspice at tt.

.param vlogic = 1.8

vlogic  vlogic  0    {vlogic}
vclk    clk     0    pulse(0 {vlogic} 1n 0.2n 0.2n 24.8n 50n)

* The stage under test sees the edge of a stage and drives one
xbefore clk     edge   vlogic 0  STAGE
xstage  edge    out    vlogic 0  STAGE
xafter  out     load   vlogic 0  STAGE

.control
set num_threads = 1
tran 2p 100n

let half = 0.5 * v(vlogic)[0]
meas tran rising  trig v(edge) val=$&half fall=2 targ v(out) val=$&half rise=2
meas tran falling trig v(edge) val=$&half rise=2 targ v(out) val=$&half fall=2
let stage_ns = (rising + falling) / 2 * 1e9
echo "stage_ns = $&stage_ns"
.endc

.end
