* ------------------------------------------------------------------------------
* benches/studies/gap_definition.sp
* Non-overlap gap read at 10 and 90 percent.
* ------------------------------------------------------------------------------
*
* Study toy, not signed off. Gates, VOUT and X1 come from ideal sources.
*
* The .spiceinit of this folder loads the SG13G2 devices, so set PDK and
* PDK_ROOT as for the SG13G2 decks. Without them ngspice reports the failed
* loads and runs on.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vhi   = 1.8
.param s1on  = 1.65n

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

* S2 opens, 0 to VHI in 6 ns
vg2    g2   0    pwl(0 0  6n {vhi})

* S1 closes, VHI to 0 in 0.5 ns from s1on
vg1    g1   0    pwl(0 {vhi}  {s1on} {vhi}  {s1on+0.5n} 0)

* ------------------------------------------------------------------------------
* Path from VOUT through S2 and S1 into X1
* ------------------------------------------------------------------------------

vvout  vout 0    1.6
vx1    x1   0    1.2

* wells on the higher terminal, VOUT here
xs2    x2   g2   vout vout sky130_fd_pr__pfet_01v8 w=8 l=0.15
xs1    x1   g1   x2   vout sky130_fd_pr__pfet_01v8 w=8 l=0.15

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1

* S1 as drawn, then moved so that it meets 1 ns from the 90 percent point
foreach start 1.65n 6.35n
  alterparam s1on = $start
  reset
  tran 2p 12n

  meas tran s2_off_10  when v(g2)=0.18 rise=1
  meas tran s2_off_90  when v(g2)=1.62 rise=1
  meas tran s1_on_10   when v(g1)=1.62 fall=1
  meas tran s1_on_90   when v(g1)=0.18 fall=1
  meas tran g2_at_s1   find v(g2) at=s1_on_90

  let gap_10 = (s1_on_10 - s2_off_10) * 1e9
  let gap_90 = (s1_on_10 - s2_off_90) * 1e9

  * i(vx1) includes the S1 gate feedthrough, which the second run shows alone
  let back   = i(vx1)
  meas tran q_back   integ back from=0 to=12n
  meas tran i_peak   max   back from=0 to=12n

  let q_back_pc  = q_back * 1e12
  let i_peak_ua  = i_peak * 1e6

  echo "s1_start        = $start"
  echo "gap_10_ns       = $&gap_10"
  echo "gap_90_ns       = $&gap_90"
  echo "g2_at_s1_on_v   = $&g2_at_s1"
  echo "q_back_pc       = $&q_back_pc"
  echo "i_back_peak_ua  = $&i_peak_ua"
end

quit
.endc

.end
