* ------------------------------------------------------------------------------
* benches/hand/reservoir_capacitance.sp
* Small-signal capacitance of the reservoir at 1.5 V.
* ------------------------------------------------------------------------------

* Not a signoff bench. The tests add the kit's models and a reservoir netlist
* after the title line, the schematic in tests/test_hand_figures.py and Magic's
* extraction in tests/test_reservoir_layout.py.

vbias   vout    0    dc 1.5 ac 1
xres    vout    0    meksc_reservoir

.control
set num_threads = 1
ac lin 1 1meg 1meg
let c_pf = -imag(i(vbias)) / (2 * pi * 1e6) * 1e12
echo "c_pf = $&c_pf"
.endc

.end
