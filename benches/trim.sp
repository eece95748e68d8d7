* ------------------------------------------------------------------------------
* benches/trim.sp
* One settled point of the trim search, for meksc.calibrate.
* ------------------------------------------------------------------------------

* meksc.calibrate writes a run deck per point with the header and cells of
* the run, then .param lines for code, load and preset, then this body.

.param vlogic = 1.8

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
iload   vout    0    dc {load}

* VOUT starts at the preset and is held there for the first five cycles,
* which brings the flying capacitors to their state at that output
.ic v(vout)={preset}

spreset vout    vpreset  hold 0  preset
vpreset vpreset 0    dc {preset}
vhold   hold    0    pwl(0 1 1u 1 1.001u 0)
.model  preset  sw   vt=0.5 vh=0.1 ron=100 roff=1e12

.csparam vin_volts   = {vdd}
.csparam vdd_volts   = {vlogic}
.csparam load_amps   = {load}
.csparam write_nodes = {nodes}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The point is taken when the mean VOUT of two successive blocks of ten
* cycles differs by less than 1 mV, and fails after sixteen blocks. Currents
* and ripple are read over the last block. A weak pump settles slowly, with
* halved flying capacitors at ss_cold in about twelve blocks, and must still
* give a figure that its rows can judge.

.control
set num_threads = 1

let period  = 200e-9
let block   = 10 * period
let limit   = 16
let stop_at = limit * block + period

let count    = 0
let previous = -1
let done     = 0
let now      = 0
while done = 0
  let first = now
  let now   = now + block
  delete all
  stop when time > $&now
  if count = 0
    tran 5n $&stop_at
  else
    resume
  end
  meas tran mean avg v(vout) from=$&first to=$&now
  let count = count + 1
  echo "block $&count mean $&mean"
  if abs(mean - previous) < 1e-3
    let done = 1
  else
    if count >= limit
      let done = 2
    end
  end
  let previous = mean
end

if done = 2
  echo "trim: VOUT not settled within $&limit blocks"
else
  let last = now - period
  meas tran iin_mean avg i(vin) from=$&first to=$&now
  meas tran idd_mean avg i(vlogic) from=$&first to=$&now
  meas tran vout_high max v(vout) from=$&last to=$&now
  meas tran vout_low min v(vout) from=$&last to=$&now
  let point_vout   = mean
  let point_iin    = -iin_mean
  let point_idd    = -idd_mean
  let point_ripple = vout_high - vout_low
  let point_blocks = count
  let point_time   = now
  echo "point_vout = $&point_vout"
  echo "point_iin = $&point_iin"
  echo "point_idd = $&point_idd"
  echo "point_ripple = $&point_ripple"
  echo "point_blocks = $&point_blocks"
  echo "point_time = $&point_time"
  if write_nodes > 0
    write nodes.raw
  end
end
.endc

.end
