* ------------------------------------------------------------------------------
* benches/studies/x2_peak_limiter.sp
* X2 peak against VOUT and the bottom-plate level.
* ------------------------------------------------------------------------------
*
* Study toy, not signed off. Switches are ideal with 100 Ohm on, plates and
* phases come from ideal sources, and the load is an ideal current sink.
*
* The .spiceinit of this folder loads the SG13G2 devices, so set PDK and
* PDK_ROOT as for the SG13G2 decks. Without them ngspice reports the failed
* loads and runs on.

.param vin    = 0.72
.param vbp    = 0.72
.param iload  = 40.8u
.param period = 200n
.param half   = 100n
.param edge   = 1n
.param gap    = 5n
.param cfly   = 22p

.model closed sw (vt=0.5 vh=0.1 ron=100 roff=1e12)

* ------------------------------------------------------------------------------
* Phases and bottom plates
* ------------------------------------------------------------------------------

vvin   vin  0  dc {vin}

* switch controls, on inside each half period, off in the gaps
vph1   ph1  0  pulse(0 1 {gap}      {edge} {edge} {half-2*gap-edge} {period})
vph2   ph2  0  pulse(0 1 {half+gap} {edge} {edge} {half-2*gap-edge} {period})

* plates high in the half period named, edges at the half-period boundaries
vhi2   bp2  0  pulse(0 {vbp} {half} {edge} {edge} {half-edge} {period})
vhi1   bp1  0  pulse(0 {vbp} 0      {edge} {edge} {half-edge} {period})

rba1   bp2  ba1  100
rba2   bp1  ba2  100
rbb1   bp1  bb1  100
rbb2   bp2  bb2  100

* ------------------------------------------------------------------------------
* Branch A, C1 low in ph1
* ------------------------------------------------------------------------------

ca1    xa1  ba1  {cfly}
ca2    xa2  ba2  {cfly}
sa0    vin  xa1  ph1 0 closed
sa1    xa1  xa2  ph2 0 closed
sa2    xa2  vout ph1 0 closed

* ------------------------------------------------------------------------------
* Branch B, C1 low in ph2
* ------------------------------------------------------------------------------

cb1    xb1  bb1  {cfly}
cb2    xb2  bb2  {cfly}
sb0    vin  xb1  ph2 0 closed
sb1    xb1  xb2  ph1 0 closed
sb2    xb2  vout ph2 0 closed

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

cout   vout 0    100p
iout   vout 0    dc {iload}

.ic v(xa1)=0.72 v(xb1)=0.72 v(xa2)=1.44 v(xb2)=1.44 v(vout)=1.80

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1

* plate high at VIN with a load for 1.80 V, a load for 1.85 V, and no load,
* then the plate clamped at 0.61 V with the first load and with none
set plates = ( 0.72  0.72  0.72  0.61  0.61 )
set loads  = ( 40.8u 35.1u 0     40.8u 0    )
let run    = 0

foreach tag full_1p80 full_1p85 full_nl clamp_load clamp_nl
  let run = run + 1
  set index = "$&run"
  set plate = $plates[$index]
  set load  = $loads[$index]
  alterparam vbp   = $plate
  alterparam iload = $load
  reset

  * The figures at 24 us equal those at 40 and 50 us. A run to 80 us stalled
  * in ngspice-45 and was stopped, so the run stays short.
  tran 0.1n 24u 22u

  meas tran vout_mean  avg v(vout) from=22u to=24u
  meas tran vout_peak  max v(vout) from=22u to=24u
  meas tran x1_peak    max v(xa1)  from=22u to=24u
  meas tran x2_peak    max v(xa2)  from=22u to=24u
  meas tran x2b_peak   max v(xb2)  from=22u to=24u

  echo "plate_$tag      = $plate"
  echo "iload_$tag      = $load"
  echo "vout_mean_$tag  = $&vout_mean"
  echo "vout_peak_$tag  = $&vout_peak"
  echo "x1_peak_$tag    = $&x1_peak"
  echo "x2_peak_$tag    = $&x2_peak"
  echo "x2b_peak_$tag   = $&x2b_peak"
end

quit
.endc

.end
