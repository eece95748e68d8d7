* ------------------------------------------------------------------------------
* benches/studies/x1_peak_sg13g2.sp
* X1 swing seen by an LV S0 on SG13G2.
* ------------------------------------------------------------------------------
*
* Run from this folder with PDK=ihp-sg13g2 and PDK_ROOT=/opt/pdk, so that the
* .spiceinit beside it loads the PSP devices.
*
* Study toy, not signed off. The bottom plate and the gate come from ideal
* sources. The gate swings 0 to 1.2 V, so S0 itself stays inside the LV gate
* rating and the only stress measured is the one that X1 puts on the drain.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ

.param vin    = 0.60
.param period = 200n
.param edge   = 1n
.param gap    = 5n

* ------------------------------------------------------------------------------
* Stage-1 branch
* ------------------------------------------------------------------------------

vvss   vss  0      0
vvin   vin  vss    dc {vin}

* bottom plate high in the second half period
vbot   bot  vss    pulse(0 {vin} {period/2} {edge} {edge} {period/2-edge} {period})

* S0 on in the first half period, inside the gaps
vgate  gate vss    pulse(0 1.2 {gap} {edge} {edge} {period/2-2*gap-edge} {period})

* C1, 22 pF as four units of cmim
xc1a   x1   bot    cap_cmim w=60.5u l=60.5u
xc1b   x1   bot    cap_cmim w=60.5u l=60.5u
xc1c   x1   bot    cap_cmim w=60.5u l=60.5u
xc1d   x1   bot    cap_cmim w=60.5u l=60.5u

* S0, drain on X1, source on VIN, bulk on VSS
xs0    x1   gate   vin   vss   sg13_lv_nmos w=20u l=0.13u ng=10

.ic v(x1)=0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set num_threads=1
option noinit

foreach tag 060 066 072
  let level = $tag / 100
  alterparam vin = $&level
  reset
  tran 0.2n 4u 3u

  let vdb = v(x1) - v(vss)
  let vds = v(x1) - v(vin)
  let vdg = v(x1) - v(gate)
  meas tran x1_peak    max v(x1)
  meas tran x1_trough  min v(x1)
  meas tran s0_vdb     max vdb
  meas tran s0_vds     max vds
  meas tran s0_vdg     max vdg

  echo "vin_$tag        = $&level"
  echo "x1_peak_$tag    = $&x1_peak"
  echo "x1_trough_$tag  = $&x1_trough"
  echo "s0_vdb_$tag     = $&s0_vdb"
  echo "s0_vds_$tag     = $&s0_vds"
  echo "s0_vdg_$tag     = $&s0_vdg"
end

quit
.endc

.end
