* ------------------------------------------------------------------------------
* benches/load.sp
* Output resistance at code 15, 10 and 30 uA.
* ------------------------------------------------------------------------------

.param vlogic = 1.8
.param code   = 15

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
iload   vout    0    dc 10u

* Preset of VOUT for the second step, open otherwise
spreset vout    vpreset  preset_on 0  preset
vpreset vpreset 0    dc 1.70
vpon    preset_on 0  dc 0
.model  preset  sw   vt=0.5 vh=0.1 ron=100 roff=1e12

.ic v(vout)=1.70

* The default reltol at the fixed 5 ns step. On the extracted converter at
* tt, reltol = 1e-4 read 9.82 kOhm against 9.77 kOhm at the default, and
* took 420 s against 222 s.

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------

* Each load point continues the same transient. A point is taken when the
* mean VOUT of two successive blocks of ten cycles differs by less than
* 1 mV. A point that needs more than eight blocks fails the bench. The second
* step starts with VOUT preset for 100 ns to the first point less the load
* step times a guessed 10 kOhm, which only shortens the settling.

.control
set num_threads = 1

let period  = 200e-9
let block   = 10 * period
let limit   = 8
let preset  = 100e-9
let guess   = 10e3
let stop_at = 2 * (limit * block + preset) + block

compose loads values 10e-6 30e-6
let points  = vector(2)
let settled = 0
let now     = 0

let step = 0
while step < 2
  let load = loads[step]
  alter iload dc = $&load

  if step > 0
    let target = points[step - 1] - (loads[step] - loads[step - 1]) * guess
    alter vpreset dc = $&target
    alter vpon dc = 1
    let now = now + preset
    delete all
    stop when time > $&now
    resume
    alter vpon dc = 0
  end

  let count    = 0
  let previous = -1
  let done     = 0
  while done = 0
    let first = now
    let now   = now + block
    delete all
    stop when time > $&now
    if step = 0 & count = 0
      tran 5n $&stop_at
    else
      resume
    end
    meas tran mean avg v(vout) from=$&first to=$&now
    let count = count + 1
    if abs(mean - previous) < 1e-3
      let done = 1
      let points[step] = mean
      let settled = settled + 1
    else
      if count >= limit
        let done = 2
      end
    end
    let previous = mean
  end
  if done = 2
    echo "load: VOUT not settled at $&load A within $&limit blocks"
    let step = 2
  end
  let step = step + 1
end

if settled = 2
  let vout_10u  = points[0]
  let vout_30u  = points[1]
  let rout_kohm = (vout_10u - vout_30u) / (loads[1] - loads[0]) / 1e3
  echo "vout_10u = $&vout_10u"
  echo "vout_30u = $&vout_30u"
  echo "rout_kohm = $&rout_kohm"
end
.endc

.end
