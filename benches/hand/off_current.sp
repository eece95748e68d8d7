* ------------------------------------------------------------------------------
* benches/hand/off_current.sp
* Off current of a 1 um device at three channel lengths.
* ------------------------------------------------------------------------------

* Each device is off with 1.8 V across it, gate on its source and bulk on
* its rail. tests/test_hand_figures.py adds the kit's models after the title
* line and runs the deck at ff_hot, where leakage is greatest. The figures
* are in nA per um of width.

vrail   rail    0    1.8

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

vn15    n15     0    1.8
vn25    n25     0    1.8
xn15    n15 0 0 0         sky130_fd_pr__nfet_01v8 w=1 l=0.15
xn25    n25 0 0 0         sky130_fd_pr__nfet_01v8 w=1 l=0.25

vp15    rail p15a  0
vp18    rail p18a  0
vp25    rail p25a  0
xp15    0 p15a p15a p15a  sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp18    0 p18a p18a p18a  sky130_fd_pr__pfet_01v8 w=1 l=0.18
xp25    0 p25a p25a p25a  sky130_fd_pr__pfet_01v8 w=1 l=0.25

.control
set num_threads = 1
op
let nfet_l0p15_na = -i(vn15) * 1e9
let nfet_l0p25_na = -i(vn25) * 1e9
let pfet_l0p15_na = i(vp15) * 1e9
let pfet_l0p18_na = i(vp18) * 1e9
let pfet_l0p25_na = i(vp25) * 1e9
echo "nfet_l0p15_na = $&nfet_l0p15_na"
echo "nfet_l0p25_na = $&nfet_l0p25_na"
echo "pfet_l0p15_na = $&pfet_l0p15_na"
echo "pfet_l0p18_na = $&pfet_l0p18_na"
echo "pfet_l0p25_na = $&pfet_l0p25_na"
.endc

.end
