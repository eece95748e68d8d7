* ------------------------------------------------------------------------------
* benches/hand/device_voltage.sp
* Unloaded converter near its final output, code 0.
* ------------------------------------------------------------------------------

* The start-up bench with VOUT preset to vout_start by .ic, so that a few
* cycles show the final swing of every node. tests/test_device_voltage.py
* sets vdd and vout_start and adds the kit's models and the cells after the
* title line, then holds the written node voltages to the device ratings.

.param vlogic = 1.8
.param code   = 0

vin     vin     0    {vdd}
vlogic  vlogic  0    {vlogic}
vclk    clk     0    pulse(0 {vlogic} 20n 1n 1n 99n 200n)

vtrim3  trim3   0    {vlogic * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2  trim2   0    {vlogic * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1  trim1   0    {vlogic * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0  trim0   0    {vlogic * (code - 2 * floor(code / 2))}

xdut    vin vout vlogic 0 clk trim3 trim2 trim1 trim0  meksc_tree_pump
xres    vout 0  meksc_reservoir

.ic v(vout) = {vout_start}

* Damped trapezoidal rule, as in the startup bench. Undamped it rings at the
* small logic nodes and reads them 0.1 V past the rails.
.option xmu=0.4

* The wells and flying capacitors start at 0 V under VOUT and settle within
* the first microsecond, which is not saved
.control
set num_threads = 1
tran 5n 4u 1u uic
write device_voltage.raw allv
meas tran vout_end avg v(vout) from=3.8u to=4u
echo "vout_end = $&vout_end"
.endc

.end
