* ------------------------------------------------------------------------------
* benches/hand/switch_resistance_sg13g2.sp
* SG13G2 switch on-resistance times width, by role.
* ------------------------------------------------------------------------------

* Each role is biased as it conducts in the converter, with 10 mV across a
* device of w = 10 um, and the gate levels of the SG13G2 drive (VHI = 2.4 V
* on the HV switches, VDD = 1.2 V on the LV plate drivers). The adapter's
* SWITCH_OHM_UM holds these figures. The kit's models, with .temp, follow
* the title line.

vhigh   high    0    2.4
vlogic  logic   0    1.2

* S0, HV NMOS from VIN with its bulk on VSS
vs0     s0      0    0.6
vds0    d0      s0   0.01
xs0     d0 high s0 0   sg13_hv_nmos w=10u l=0.45u ng=1

* Bottom-plate pull-down
vds1    d1      0    0.01
xdown   d1 logic 0 0   sg13_lv_nmos w=10u l=0.13u ng=1

* S1, HV PMOS at X1 = 1.2 V with its well on the source
vs2     s2      0    1.2
vds2    s2      d2   0.01
xs1     d2 0    s2 s2  sg13_hv_pmos w=10u l=0.4u ng=1

* S2, HV PMOS at 1.6 V with its well on the source
vs3     s3      0    1.6
vds3    s3      d3   0.01
xs2     d3 0    s3 s3  sg13_hv_pmos w=10u l=0.4u ng=1

* Bottom-plate pull-up near the top of its swing
vs4     s4      0    0.55
vds4    d4      s4   0.01
xup     d4 logic s4 0  sg13_lv_nmos w=10u l=0.13u ng=1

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
