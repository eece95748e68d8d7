* ------------------------------------------------------------------------------
* benches/hand/switch_resistance.sp
* On-resistance times width of each switch role.
* ------------------------------------------------------------------------------

* Each role is biased as it conducts in the converter, with 10 mV across a
* device of w = 10 um. The kit adapter's SWITCH_OHM_UM holds these figures.
* tests/test_hand_figures.py adds the kit's models after the title line and
* compares them with the table at tt, ss_cold and ff_hot.

vgate   gate    0    1.8

* S0, NMOS from VIN with its bulk on VSS
vs0     s0      0    0.6
vds0    d0      s0   0.01
xs0     d0 gate s0 0      sky130_fd_pr__nfet_01v8 w=10 l=0.15

* Bottom-plate pull-down
vds1    d1      0    0.01
xdown   d1 gate 0  0      sky130_fd_pr__nfet_01v8 w=10 l=0.15

* S1, PMOS at X1 = 1.2 V with its well on the source
vs2     s2      0    1.2
vds2    s2      d2   0.01
xs1     d2 0    s2 s2     sky130_fd_pr__pfet_01v8 w=10 l=0.15

* S2, PMOS at 1.6 V with its well on the source
vs3     s3      0    1.6
vds3    s3      d3   0.01
xs2     d3 0    s3 s3     sky130_fd_pr__pfet_01v8 w=10 l=0.15

* Bottom-plate pull-up near the top of its swing
vs4     s4      0    0.55
vds4    d4      s4   0.01
xup     d4 gate s4 0      sky130_fd_pr__nfet_01v8 w=10 l=0.15

.control
set num_threads = 1
op
let s0   = 0.1 / abs(i(vds0))
let down = 0.1 / abs(i(vds1))
let s1   = 0.1 / abs(i(vds2))
let s2   = 0.1 / abs(i(vds3))
let up   = 0.1 / abs(i(vds4))
echo "s0 = $&s0"
echo "down = $&down"
echo "s1 = $&s1"
echo "s2 = $&s2"
echo "up = $&up"
.endc

.end
