MiM unit capacitance
* ------------------------------------------------------------------------------
* benches/hand/mim_unit.sp
* Capacitance of one MiM unit and of 36 in parallel.
* ------------------------------------------------------------------------------

* Not a signoff bench. tests/test_hand_figures.py runs it as it stands and
* compares unit_pf with the kit's hand figure mim_farad(18.1, 18.1).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* ------------------------------------------------------------------------------
* One unit
* ------------------------------------------------------------------------------

vunit       unit  0  dc 0 ac 1
xunit       unit  0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1

* ------------------------------------------------------------------------------
* The 36 units of meksc_mim_6x6
* ------------------------------------------------------------------------------

varray      top   0  dc 0 ac 1
xarray0_0   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray0_1   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray0_2   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray0_3   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray0_4   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray0_5   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray1_0   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray1_1   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray1_2   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray1_3   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray1_4   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray1_5   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray2_0   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray2_1   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray2_2   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray2_3   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray2_4   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray2_5   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray3_0   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray3_1   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray3_2   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray3_3   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray3_4   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray3_5   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray4_0   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray4_1   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray4_2   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray4_3   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray4_4   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray4_5   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray5_0   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray5_1   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray5_2   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray5_3   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray5_4   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1
xarray5_5   top   0  sky130_fd_pr__cap_mim_m3_1  w=18.1  l=18.1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The kit's MiM is an ideal capacitor of its area, so one frequency reads it
.control
set num_threads = 1
ac lin 1 1meg 1meg
let unit_pf  = -imag(i(vunit)) / (2 * pi * 1e6) * 1e12
let array_pf = -imag(i(varray)) / (2 * pi * 1e6) * 1e12
echo "unit_pf = $&unit_pf"
echo "array_pf = $&array_pf"
.endc

.end
