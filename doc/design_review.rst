.. ------------------------------------------------------------------------------
.. doc/design_review.rst
.. Review findings of the tree pump and their coverage.
.. ------------------------------------------------------------------------------

=======================
Tree pump design review
=======================

1 First review
==============

1.1 State of the design
-----------------------

The SKY130 primitives are drawn. They are the complementary switch with its
bulk tie, the unit-MiM arrays of 6 x 6 and 12 x 12 units with a dummy ring of
narrow grounded units over an li shield, and the guard ring. Their DRC, LVS
and extraction are the cell rows of
``signoff run signoff/tree_pump_sky130_ci.toml``, and
``python -m meksc.checks.rings`` checks their dummy and guard rings. The ring
check was run on both MiM arrays on 2026-12-22 and passed, with 28 dummy units
on VSS around the 6 x 6 array and 52 around the 12 x 12 array.

The SKY130 converter ``meksc_tree_pump`` and the reservoir ``meksc_reservoir``
exist as schematics, with no layout. The load, phases, startup and trim
benches of the meksc architecture, Section 6.2, run on them at the three CI
corners, and signoff judges the items ROW/schematic of every binding row
except area. The trim bench runs the calibration search ``meksc.calibrate``
once for each corner and Monte Carlo sample. The trim banks take TRIM through
one static level shifter per bit, and ``make check-trim`` counts the units
that each bit switches. The device voltage check ``meksc.checks.voltage``
runs on the startup bench and on the unloaded point of the trim bench.
The SG13G2 primitives and reservoir are built and signed off since commit
5720201 (Section 5). The SG13G2 converter is not. A finding that depends on
the SG13G2 converter names the bench or check that will cover it, and that
bench or check has not run there.

The converter figures below come from
``signoff run signoff/tree_pump_sky130_ci.toml -v -j 6`` in the project
folder on 2026-12-22, at commit 21fcb21, on the schematic netlists. The table
gives the figures of the load, phases and startup benches.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - rout_kohm, code 15
     - gap_ns, 20 uA
     - vout_end (V), code 0
     - t90_us, code 0
   * - tt
     - 9.44
     - 4.37
     - 1.798
     - 5.51
   * - ss_cold
     - 10.06
     - 4.79
     - 1.798
     - 6.24
   * - ff_hot
     - 10.28
     - 4.76
     - 1.790
     - 5.31

The three Monte Carlo samples of the gap at tt read 4.38, 4.18 and 4.30 ns.

The next table gives the figures of the trim bench at the calibrated code.

.. list-table::
   :header-rows: 1
   :widths: 12 8 11 11 11 11 12 12 12

   * - Corner
     - code
     - vout_nl (V)
     - vout_20u (V)
     - eta_20u_pct
     - ripple_mv
     - rout_trim_kohm
     - idd_20u_ua
     - vdevice_max (V)
   * - tt
     - 1
     - 1.798
     - 1.502
     - 73.9
     - 10.7
     - 14.79
     - 2.46
     - 1.915
   * - ss_cold
     - 0
     - 1.798
     - 1.512
     - 75.5
     - 10.0
     - 14.31
     - 2.09
     - 1.903
   * - ff_hot
     - 4
     - 1.792
     - 1.504
     - 63.7
     - 10.6
     - 14.40
     - 6.06
     - 1.920

At ss_cold code 0 gives 1.512 V, so 1.50 V lies under the trim range there and
the search ends on code 0 and says so. The three Monte Carlo samples at tt
each calibrate to code 1, with vout_20u of 1.5021 to 1.5022 V and eta_20u_pct
of 73.7 to 74.3. Of the 6.06 uA drawn from VDD at ff_hot, 3.0 uA is static
leakage, read from an operating point of the same deck with the clock held
low.

1.2 Findings
------------

The table below holds one row per finding of the tree pump design review, R0
to R11, with the failing case, its severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R0
     - With an unloaded output of 1.79 V and 12 kOhm at the calibrated code,
       the 20 uA output sits on the 1.55 V window edge, so a better pump could
       not be trimmed into the window if both rows used the same code.
     - serious
     - The output resistance row is measured at code 15. The value at the
       calibrated code is printed as the stretch row
       output_resistance_calibrated.
     - The load bench at code 15 prints rout_kohm, 9.44 to 10.28 kOhm at
       the three CI corners on the schematic. The trim bench prints
       rout_trim_kohm at the calibrated code, 14.31 to 14.79 kOhm, from
       vout_nl and vout_20u. It misses the stretch row of 12 kOhm, as this
       finding expects.
   * - R1
     - A drive rail rectified from X2 follows its loaded peak of 1.60 to
       1.63 V, which leaves SG13G2 HV NMOS switches without overdrive at
       ss_cold and pushes the output resistance past 12 kOhm.
     - serious
     - VHI comes from VDD on SKY130 and from a VDD-fed doubler at 2 VDD on
       SG13G2. The wells of S1 and S2 follow the higher terminal.
     - The load bench at ss_cold on the SKY130 schematic, with VHI = VDD
       and the wells of S1 and S2 switched to the higher terminal, reads
       10.06 kOhm at code 15. The hand figure from the ss_cold switch table
       and the typical MiM is 8.99 kOhm, and the MiM sits at its high corner
       there, so the bench reads at least 0.9 kOhm above hand. S1's gate drive
       sags as X1 falls under load, which the switch table, taken at 10 mV
       across, does not see. The sizing margin (excess 0.02) covers it.
       SG13G2 is not built.
   * - R2
     - HV switches on SG13G2 need 1.1 to 1.5 pF of gate, and driving it costs
       17 to 23 uW, which drops the efficiency at 20 uA to 49 to 56 percent.
     - serious
     - LV devices where the node voltages allow, HV only on the X2 nodes,
       switches sized from the exact charge-transfer expression, and a gate
       budget per kit. The SG13G2 schematic shows its efficiency at the three
       CI corners before its layout starts.
     - The trim bench (eta_20u_pct) on the SG13G2 schematic. Not run yet, the
       SG13G2 adapter does not exist. Case 2.1 below moves S0 and the stage-1
       trim switches to HV, so this budget must be shown with that class set.
   * - R3
     - With VHI precharged by a PMOS diode, S0 and the pull-ups pass about
       0.25 V, the pump never takes over, and benches that start near steady
       state still pass a dead converter.
     - serious
     - VHI comes from VDD, so the drivers run before the pump. The binding row
       starts_from_empty requires 1.53 V after 50 us from all nodes at 0 V.
     - The startup bench runs from all nodes at 0 V with VDD and VIN
       rising over 1 us, at code 0 and no load. On the SKY130 schematic
       vout_end is 1.790 to 1.798 V at the three CI corners, against the
       1.53 V row. SG13G2 is not built.
   * - R4
     - At 1.2 V trim logic on SG13G2 a stage-2 tie PMOS leaks when it should
       block, and an enabled NMOS passes only about 0.3 V, which loses half
       the trim range.
     - serious
     - TRIM[3:0] is level-shifted once, statically, to the switch gate
       levels. The stage-2 trim and tie switches are HV with wells on VHI.
     - TRIM passes through one static level shifter per bit, built with its
       VHI rail on VDD, since VHI is VDD on SKY130. The trim bench runs code
       0 at ff_hot (1.443 V at 20 uA) and code 15 at ss_cold (1.616 V), and
       the search lands inside the window at every CI corner. The trim
       figures span 173 mV at 20 uA from code 0 at ff_hot to code 15 at
       ss_cold. The SG13G2 case has not run.
   * - R5
     - At VIN = 0.72 V, unloaded or under load, devices on X2 and VOUT pass
       the 1.95 V rating of the SKY130 01v8 devices.
     - serious
     - An output limiter stops the clock near 1.85 V. Until it exists, the
       SKY130 case at 0.72 V stays pending and the README rates SKY130 to
       VIN = 0.65 V. Case 2.2 below shows that a 1.85 V limiter is not enough.
     - The device voltage check at VIN = 0.72 V, no load and code 0, in
       tests/test_device_voltage.py, fails as expected. Its worst pair is
       2.258 V gb on xdut.xa.xs2, and the reservoir gate reads 2.121 V
       against 2.16 V from 3 VIN. The test stands as a listed miss until
       the bottom-plate clamp of case 2.2 exists.
   * - R6
     - With the trim bits reversed, the MSB-first search still lands 3 to
       35 mV low, inside the window, so the fault goes unseen by the trimmed
       output row.
     - serious
     - The trim weight check counts the units that each TRIM bit switches in
       the extracted netlist and expects lsb_units x 2^k. The miss on
       vout_trimmed is listed.
     - ``make check-trim`` traces each TRIM port through its level shifter
       to the switches it gates and counts the units on each switched
       plate. The fault trim_weights_reversed fails it on all four bits. On
       the trim bench of the 2, 4, 8, 16 bank the same fault calibrates to
       codes 8, 8 and 12 with vout_20u of 1.4285, 1.4693 and 1.4618 V at
       tt, ss_cold and ff_hot. The output falls with a rising code, and the
       search ends under the window at tt and inside it at the other two
       corners, which stay the listed miss. These figures come from
       ``signoff sim signoff/tree_pump_sky130_ci.toml trim --schematic`` on
       a patched copy of the sources of commit 081f278, 2026-12-23. The extracted
       netlist was not run with this fault.
   * - R7
     - With the flying capacitance halved, efficiency stays near 69 percent
       and passes.
     - moderate
     - The fault is caught by output_resistance. The misses on efficiency
       and, since the crossing run, on vout_trimmed (C4) are listed.
     - On the extracted converter, in the CI run of Section 3.4, the fault flying_cap_halved reads
       12.71, 12.16 and 14.20 kOhm at tt, ss_cold and ff_hot and is caught.
       Its efficiency is 53.83, 54.64 and 46.75 percent, no lower than the
       52.97, 53.35 and 46.65 percent without the fault, and the efficiency
       row fails without the fault, so flying_cap_halved_efficiency stays
       pending.
   * - R8
     - At about 8 us of simulated time per steady-state point, CI fits 60
       minutes on 2 cores only at about 3.2 s per simulated microsecond, on a
       netlist 20 times larger than the toy.
     - serious
     - Three Monte Carlo samples in CI, searches and sweeps that continue one
       transient with a bench-side preset of VOUT, and each fault on its
       cheapest catching row. The step times are kept in doc/runtime.md.
     - The schematic of the SKY130 converter costs about 0.8 s of one
       core per simulated microsecond at default tolerances, and 2.0 to 2.5 s
       in the load and phases benches, which tighten them. The trim bench
       takes 26 to 40 simulated us a corner, at about 1.2 s a microsecond.
       doc/runtime.md keeps the figures with their run. On the extracted
       converter with KLU the startup bench costs 5.2 to 5.9 s a simulated
       microsecond and a trim corner 6.1 s, in the signoff run of Section
       1.4. The load, phases and trim benches were reworked for it, as
       doc/runtime.md, Section 9, records.
   * - R9
     - On SG13G2 the reservoir needs full-fill density and a ring of full
       dummy units around a 12 x 12 array costs 52 units, which put the total
       at 120,000 to 126,000 um2.
     - moderate
     - The reservoir is its own cell, and the dummy ring uses narrow units
       from the start.
     - Both SKY130 MiM arrays already use dummy units 3 um wide, as the
       extracted 6 x 6 netlist shows, and the ring check passes on them. On
       SG13G2 the dummies are 2.4 um of MIM at a 22.8 um pitch and the
       reservoir measures 22,323 um2 for 104.1 pF (Section 5). The converter
       area row needs the SG13G2 converter, which is not drawn. Not measured
       yet.
   * - R10
     - With a 20 uA load the start-up bench settles at 1.50 V, below 90
       percent of the unloaded output, so t90 never happens.
     - moderate
     - The startup bench runs unloaded at code 0 from all nodes at 0 V and
       measures t90 against its own final value.
     - The startup bench runs unloaded at code 0 and reads t90_us
       against its own vout_end. On the SKY130 schematic t90 is 5.31 to
       6.24 us at the three CI corners.
   * - R11
     - About 1.5 percent bottom-plate parasitic to the li shield and 2.5 uW of
       delay chains and level shifters put SKY130 near 65 to 70 percent
       rather than 74.
     - moderate
     - The loss budget of the meksc architecture, Section 3.4, carries these
       figures, and the efficiency is compared once with it.
     - The extracted 6 x 6 array gives 0.294 pF from BOT to the li shield
       against 24.0 pF of units, 1.2 percent. The parasitic comes from the
       extraction of meksc_mim_6x6 in
       ``signoff run signoff/tree_pump_sky130_ci.toml`` on 2026-12-22, the
       unit total from an AC run of its schematic netlist at tt on the same
       day. tests/test_hand_figures.py compares eta_20u_pct at tt with the
       loss budget from the measured input currents. In the signoff run of
       Section 1.1, IIN at tt is 3.02 times the output current, and VDD
       draws 4.43 uW against 4.0 uW of gate drive and phase generator in
       the budget. The schematic has no bottom-plate parasitic, so the VIN
       side stays under its budget. The unit figure of 0.667 pF comes from
       benches/hand/mim_unit.sp, which reads 0.6661 pF for one unit and
       23.98 pF for 36 (tests/test_hand_figures.py).

       On the extracted converter, in the signoff run of Section 1.4 and
       the schematic runs of ``signoff sim ... --schematic`` at commit
       53300d9, the extracted minus schematic differences at tt are
       +0.365 kOhm in rout_kohm (9.712 against 9.347) and -21.02 points in
       eta_20u_pct (54.09 percent at code 3 against 75.11 percent at code
       1). IIN rises from 60.59 to 71.37 uA and IDD from 2.01 to 7.15 uA.
       The risk is realised and larger than written here. The efficiency
       row fails and stands in the pending list with these figures.

1.3 Device voltages on the schematic
------------------------------------

Section 1.4 gives the device voltages after extraction.

The meksc architecture, Section 3.6, holds every terminal pair of every
device to its rating in any transient of any bench, 1.95 V for the SKY130
01v8 devices. ``meksc.checks.voltage`` reads the node voltages that a bench
writes, flattens the deck's instances over its cells, and takes the largest
difference over time of each of the six terminal pairs of each MOS device.
The MiM units are not rated by the plan and are counted as unrated. signoff
runs it after each startup run, and the trim bench runs it on its unloaded
point from the end of the preset hold. A device past its rating fails the
run.

Its first run on the converter failed at VIN = 0.6 V at tt, with 64 devices
past the rating and 2.167 V across a NAND pull-down. The causes and the
changes are listed below. Each was seen in runs of
benches/hand/device_voltage.sp at tt, code 0 and 15, no load, on 2026-12-22,
in scratch copies with the integration rule and step named in the table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Seen
     - Cause
     - Change
   * - Delay chain nodes 0.2 V past both rails, 2.12 V ds on its PMOS
     - A long-channel inverter couples half its channel charge into its own
       output, which its weak devices cannot hold. A chain of stacked short
       devices did the same in a scratch study deck, which is not kept.
     - Each stage switches with short devices and slows one edge through a
       long limiter whose gate sits on a rail, with MOS loads on its output.
       Four such stages replace the eight long-channel inverters.
   * - NAND stack node at -0.41 V, then at 2.07 V with the inputs swapped
     - The node between the pull-downs floats while both are off, and a gate
       edge then moves it.
     - The late input sits next to the output, and an NMOS load on the
       stack node holds it between -0.06 and 1.13 V.
   * - Bottom plates of C1 at -0.2 V, 2.0 V sb on the trim enable PMOS
     - The plate floats through the non-overlap gap, and the falling gate of
       its pull-down drives it under VSS.
     - A PMOS load to VDD on each bottom plate holds the step to about
       -0.07 V.
   * - Logic nodes 0.1 V past the rails only with the trapezoidal rule
     - Ringing of the integration rule at the small logic nodes at a 5 ns
       step. Gear at a 0.1 ns step does not show it.
     - The startup bench and the checked trim point run with xmu = 0.4. The
       other trim points stay undamped, since damping moved IIN by 1.7
       percent.

After the changes, gear at a 0.1 ns step reads a worst pair of 1.891 V and the
damped rule at a 5 ns step 1.915 V, at tt, code 15 and no load. The signoff
run reads 1.903 to 1.921 V on both benches at the three CI corners. The
plate loads and the new chain lowered IDD at tt from 2.73 to 2.46 uA.

1.4 Layout and extraction of the SKY130 converter
-------------------------------------------------

``meksc_tree_pump`` is drawn whole by ``meksc.layout.tree_pump`` from the
netlist of its own schematic generator, so that both views come from one
parameter set. The MiM block holds the four flying capacitors in eight rows
of 17 units at a pitch of 20.1 um. Each capacitor takes two rows with its
main units first and its trim units after them. Each bottom-plate group has
its own met3 plate and goes down on met2 under the array, and each top plate
leaves on met5 over the ring of 54 narrow dummy units. The devices sit in one
strip under the block, in six groups, each inside a p+ ring on VSS and an
n-well ring on VDD. The phase generator and the level shifters are mixed
groups that keep each gate's devices together. The branches keep their NMOS
and PMOS apart, with S1 and S2 in wells of their own. Every device pin rises
on met2 to a met3 channel between the strip and the block. The channel has
one track for each net, laid out by first fit with the shortest nets next to
the strip. The reservoir ``meksc_reservoir`` is its own cell of 27 nfet_01v8
of 20 x 20 um under 24 MiM units, 12,409 um2.

In ``taskset -c 2-7 signoff run signoff/tree_pump_sky130_ci.toml -v -j 6``
at commit 53300d9 on 2026-12-22, DRC, LVS and extraction pass on all six
cells. LVS matches 304 devices and 9 ports of the converter. The converter
measures 91,686 um2 and the sum with the reservoir is 104,095 um2.
``make check-rings`` passes on the converter's GDS, and ``make check-trim``
passes on its extracted netlist. The table gives the extracted figures of
the load, phases and startup benches.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - rout_kohm
     - gap_ns
     - vout_end (V)
     - t90_us
     - vdevice_max, startup (V)
   * - tt
     - 9.712
     - 2.65
     - 1.743
     - 5.25
     - 2.008
   * - ss_cold
     - 12.086
     - 3.29
     - 1.748
     - 6.62
     - 2.0
   * - ff_hot
     - 10.17
     - 2.173
     - 1.732
     - 5.02
     - 2.0

Under mismatch at tt the gap reads 2.619, 2.81 and 2.862 ns. The next table
gives the trim bench after extraction.

.. list-table::
   :header-rows: 1
   :widths: 12 8 11 11 11 11 12 12 12

   * - Corner
     - code
     - vout_nl
     - vout_20u
     - eta_20u_pct
     - ripple_mv
     - iin_20u_ua
     - idd_20u_ua
     - vdevice_max
   * - tt
     - 3
     - 1.7646
     - 1.5060
     - 54.09
     - 10.64
     - 71.37
     - 7.147
     - 2.013
   * - ss_cold
     - 3
     - 1.7667
     - 1.5063
     - 54.32
     - 9.48
     - 71.58
     - 6.951
     - 2.009
   * - ff_hot
     - 5
     - 1.7576
     - 1.4965
     - 47.04
     - 11.64
     - 71.39
     - 11.56
     - 1.985

The three Monte Carlo samples at tt calibrate to code 3 with vout_20u from
1.5056 to 1.5061 V. Four rows fail after extraction and stand in the pending
list with these figures. Output resistance misses by 0.086 kOhm at ss_cold.
Efficiency misses by 6 to 13 points, because the channel tracks load the
bottom plates, the trim plates and the phase nets, and IIN rises to 3.57
times IOUT. Both device voltage rows miss by about 60 mV, with the trim enable
nets and the delay-stage nodes lifted by coupling from the switching tracks.

The first extraction showed the phase generator at a gap of 34 ns and an
output resistance of 12.77 kOhm at tt. The delay nodes then carried about
40 fF of wiring each, because the generator's NMOS and PMOS groups lay
80 um apart. Mixed groups brought the wiring to 12 to 22 fF. The delay chain
now has two stages with limiters of 1.0 and 0.4 um, chosen on the extracted
netlist, where 0.5 and 0.2 um gave 1.67 ns at ff_hot and 1.0 and 0.4 um gave
2.17 ns. On the schematic alone this chain gives a gap of 0.84 ns at tt, so the
gap now rests on the wiring of the layout.

2 Second review
===============

A second review of the plan raised three cases. Each case ends in a rule that
the part must keep. Where the part is not built, a pending row stands for it. Each case was shown by one study deck under benches/studies/, run once at
one corner on 2026-12-22. The decks are study toys with ideal sources and are
not signed off. They run from benches/studies/ with PDK=ihp-sg13g2 and
PDK_ROOT=/opt/pdk, because the .spiceinit of that folder loads the SG13G2
devices, and each uses one ngspice thread.

The cases and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 42 20 30

   * - Case
     - Part
     - Status
     - Study
   * - 2.1
     - S0 and the stage-1 trim and tie switches on SG13G2
     - HV switch built, converter not built (Section 5)
     - benches/studies/x1_peak_sg13g2.sp
   * - 2.2
     - Output limiter and bottom-plate drivers on SKY130
     - not built yet
     - benches/studies/x2_peak_limiter.sp
   * - 2.3
     - Non-overlap gap of the phase generator, phases bench
     - built on the schematic
     - benches/studies/gap_definition.sp

2.1 Stage-1 device class on SG13G2
----------------------------------

The meksc architecture, Section 2.2, makes S0 and the stage-1 trim switches LV
on SG13G2 because their terminals stay at or below 1.2 V. That holds at
VIN = 0.60 V only. X1 rises to 2 VIN on every cycle, so S0, with its drain on
X1 and its bulk on VSS, passes the 1.32 V LV rating from VIN = 0.66 V.

The study is one stage-1 branch. C1 is 22 pF of cmim with its bottom plate
driven between VSS and VIN, and S0 is an sg13_lv_nmos (W 20 um, L 0.13 um)
from VIN to X1 with its gate driven between 0 and 1.2 V, so the gate itself
stays inside the LV rating. The figures below come from the run of
benches/studies/x1_peak_sg13g2.sp at tt, 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18 16

   * - VIN (V)
     - X1 peak (V)
     - X1 low (V)
     - S0 drain to bulk (V)
     - S0 drain to source (V)
     - S0 drain to gate (V)
   * - 0.60
     - 1.199
     - 0.600
     - 1.199
     - 0.599
     - 1.199
   * - 0.66
     - 1.319
     - 0.660
     - 1.319
     - 0.659
     - 1.319
   * - 0.72
     - 1.439
     - 0.720
     - 1.439
     - 0.719
     - 1.439

C1 charges fully to VIN in each low phase, so X1 reaches the whole 2 VIN. The
branch runs unloaded. The loaded toy of case 2.2 gives the same 1.44 V X1 peak
at 40.8 uA as with no load, since C1 recharges before each rising edge.

The rule is that device classes on SG13G2 are chosen at VIN = 0.72 V. S0 and
the stage-1 trim and tie switches are HV, with the reason written beside them
in the generator, and the device voltage check runs on SG13G2 at VIN = 0.72 V
as well as at 0.60 V. A bottom-plate clamp as in case 2.2 would not keep the
LV class, because X1 still reaches 0.72 + 0.61 = 1.33 V there.

2.2 Output limiter and the SKY130 rating
----------------------------------------

The limiter of the meksc architecture, Section 3.6, stops the clock when VOUT
passes about 1.85 V. Under load X2 peaks near (VOUT + V0)/2, and V0 is 2.16 V
at VIN = 0.72 V. With VOUT between 1.80 and 1.85 V, X2 goes past the 1.95 V
rating on every cycle while the limiter never trips.

The study is a behavioural toy of both branches. The switches are ideal with
100 Ohm on, each flying capacitor is 22 pF, VOUT carries 100 pF, the clock is
5 MHz with 5 ns gaps, VIN is 0.72 V, and an ideal current sink sets VOUT. The
figures below come from the run of benches/studies/x2_peak_limiter.sp,
2026-12-22. The toy has no process corner.

.. list-table::
   :header-rows: 1
   :widths: 20 16 20 22 22

   * - Plate high level (V)
     - Load (uA)
     - VOUT mean (V)
     - X2 peak (V)
     - X1 peak (V)
   * - 0.72
     - 40.8
     - 1.800
     - 1.975
     - 1.440
   * - 0.72
     - 35.1
     - 1.850
     - 2.000
     - 1.440
   * - 0.72
     - 0
     - 2.160
     - 2.160
     - 1.440
   * - 0.61
     - 40.8
     - 1.580
     - 1.755
     - 1.330
   * - 0.61
     - 0
     - 1.940
     - 1.940
     - 1.330

With the plates at VIN, X2 exceeds the rating at VOUT = 1.80 V, well before
the limiter would act. With the plate high level clamped at 0.61 V, the
highest node is 1.94 V with no load. That leaves 10 mV to the rating, and
each millivolt of clamp error appears twice at X2, so the clamp level must be
held within 5 mV of its value over corners and temperature, or set lower. At
VIN = 0.60 V the clamp does not act, so the binding rows are unchanged.

The rule is that every SKY130 bottom-plate driver has its high level clamped
to about 0.61 V, so that X2, VOUT and the reservoir stay below
0.72 + 2 x 0.61 = 1.94 V, and that the device voltage check runs at
VIN = 0.72 V both loaded and unloaded. Neither is built yet, and the check
runs at 0.72 V unloaded only.

2.3 Definition of the non-overlap gap
-------------------------------------

The meksc architecture, Section 3.7, measures the gap from one gate crossing
10 percent of its swing toward off to the other crossing 10 percent toward on.
A slow opening edge and a fast closing edge can then read a passing gap while
both switches conduct. In the example, S2's gate rises from 0 to 1.8 V in
6 ns and S1's gate falls in 0.5 ns, crossing 10 percent toward on at 1.7 ns.

The study drives two gates with those ramps. Two pfet_01v8 (W 8 um,
L 0.15 um) in series lead from a 1.6 V node through S2 and S1 into a 1.2 V
node, with both wells on 1.6 V. The second run moves S1's edge so that it
comes 1 ns after S2's 90 percent point. The figures below come from the run
of benches/studies/gap_definition.sp at tt, 2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 16 14 14

   * - S1 edge starts (ns)
     - Gap from 10 percent (ns)
     - Gap from 90 percent (ns)
     - S2 gate as S1 is on (V)
     - Charge back to 1.2 V (pC)
     - Peak back current (uA)
     - Reading
   * - 1.65
     - 1.1
     - -3.7
     - 0.63
     - 0.030
     - 65
     - overlap passes
   * - 6.35
     - 5.8
     - 1.0
     - 1.80
     - -0.004
     - 3.9
     - no path

In the first run S2 still has 0.97 V of gate drive when S1 is fully on, and
charge flows back from the 1.6 V node. The second run shows only S1's gate
feedthrough. Net of that feedthrough, the first run returns 0.034 pC per edge,
about 1.7 percent of the 2 pC that a branch delivers in its half period at
20 uA. Lower thresholds at ff_hot will return more. That corner was not run.

The rule is that the gap starts when the opening switch's gate has completed
90 percent of its swing toward off and ends when the closing switch's gate
passes 10 percent toward on. It is taken as the least over all opposing
switch gates in each branch, and the phases bench reports gap_ns by this rule.

The phases bench of the SKY130 schematic keeps this rule. Both branches draw
their gates from four nets, PH1 and PH2 for the NMOS gates and PH1B and PH2B
for the PMOS gates, so every opposing pair is one of four net pairs. At each
clock edge the bench takes the earliest closing crossing less the latest
opening crossing, and gap_ns is the least of the two edges. The fault
delay_chain_removed reads 0.02 to 0.05 ns by this rule at the three CI
corners, and the design reads 4.76 ns at ff_hot.

2.4 Pending rows
----------------

Cases 2.1 and 2.2 stand in the pending list as the rows below until their
parts are built and checked. Case 2.3 left the list with the phases bench.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Row
     - Reason
   * - meksc:study:x1_peak_sg13g2
     - not built yet, the SG13G2 adapter is not written, and S0 and the
       stage-1 trim and tie switches must be HV there
   * - meksc:study:x2_peak_limiter
     - not built yet, the SKY130 bottom-plate drivers pull up to VIN with no
       clamp at 0.61 V, and the device voltage check at VIN = 0.72 V fails
       with 2.258 V on xdut.xa.xs2

3 Crossing run
==============

3.1 Design at the crossings
---------------------------

The CI corner ss_cold pairs slow transistors with high capacitance, and
ff_hot fast transistors with low capacitance. The specification's ranges also
allow the two crossings, ss at -40 C with the passives low (ss_cold_low) and
ff at 125 C with the passives high (ff_hot_high). The SKY130 unit of 18.1 um
reads 0.583 pF with the passives low and 0.756 pF with them high, from the
camimc and cpmimc of the kit's r+c corner files. The meksc architecture,
Section 3.1, sizes the converter at ss_cold_low and widens the trim range to
match. The design below follows it.

The table lists the converter parameters that the crossing run set.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Before
     - Now
   * - Main units of each flying capacitor
     - 19
     - 14
   * - Trim bank of each flying capacitor
     - 1, 2, 4, 8 units
     - 2, 4, 8, 16 units
   * - Units at code 15 and code 0, four capacitors
     - 136 and 76
     - 176 and 56
   * - MiM block
     - 8 rows of 17
     - 8 rows of 22
   * - Sizing corner
     - ss_cold, typical MiM
     - ss_cold_low, MiM low
   * - S0, S1, S2 (um)
     - 2.73, 9.33, 6.93
     - 4.35, 14.89, 11.07
   * - Pull-up and pull-down of C1 (um)
     - 3.26, 1.78
     - 5.21, 2.85
   * - Pull-up and pull-down of C2 (um)
     - 3.95, 2.29
     - 6.30, 3.66
   * - Trim enable switch per unit (um)
     - 0.15
     - 0.30

The plan asks for 13 main units (172 in all). With 13 each capacitor leaves
one place of its two rows of 22 empty, so the design takes 14, which fills
the rows and keeps code 0 at 56 units, under the 80 that the fast crossing
allows. The MiM block now fills each capacitor's second row back along the
first, so that a bottom-plate group that wraps into the second row stays one
piece of met3, and a place that no unit takes is left without capm.

The switch widths are kept by name in ``meksc.blocks.tree_pump.SIZES``, and a
test holds them equal to what ``switch_sizes`` gives at ss_cold_low for an
excess of 0.08. The charge transfer expression reads the switch table at
twice its 10 mV resistance (``SWITCH_TRANSFER`` of the kit). On the schematic
at ss_cold_low with 172 units and 1.0, 1.4 and 2.0 times one set of widths,
the load bench read 9.60, 8.50 and 7.99 kOhm. The expression read 9.74, 8.63
and 8.14 kOhm with the factor, and 8.14, 8.00 and 7.98 kOhm without it. Runs of
``signoff sim signoff/dev.toml load --corner ss_cold_low --schematic`` on
scratch netlists, 2026-12-23. The local configuration and the script that
wrote the scaled netlists are not committed. The 10 mV table alone reads the switch part
about ten times low.

3.2 Figures at the crossings and the CI corners
-----------------------------------------------

The table gives the output resistance at code 15, the calibrated code and the
trimmed output at 20 uA at the five corners, on the schematic and on the
extracted netlists of the current floorplan. They come from
``taskset -c 2-5 make study-crossings JOBS=4`` in the project folder at
commit 081f278, 2026-12-23 (the study run below).

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 14 14 10 14

   * - Corner
     - rout_kohm, schematic
     - code
     - vout_20u (V)
     - rout_kohm, extracted
     - code
     - vout_20u (V)
   * - tt
     - 6.863
     - 3
     - 1.5030
     - 7.012
     - 4
     - 1.5002
   * - ss_cold
     - 6.570
     - 2
     - 1.5058
     - 7.191
     - 3
     - 1.5039
   * - ff_hot
     - 7.644
     - 4
     - 1.4926
     - 7.515
     - 5
     - 1.4988
   * - ss_cold_low
     - 8.060
     - 4
     - 1.4924
     - 8.388
     - 5
     - 1.4932
   * - ff_hot_high
     - 6.127
     - 2
     - 1.5059
     - 6.284
     - 3
     - 1.5098

The schematic holds 9.7 kOhm at ss_cold_low with 1.64 kOhm to spare, and
extraction adds 0.33 kOhm there, within the 2.3 kOhm allowance. At ff_hot the
extracted netlist reads 0.13 kOhm under the schematic. The extracted unloaded
output is 1.747 to 1.756 V against 1.786 to 1.797 V on the schematic, and
the extracted codes lie one step above the schematic's at every corner. The first floorplan
added 2.03 kOhm at ss_cold with the old switches, whose switch part sat on the
steep side of the charge transfer expression. The extracted efficiency and
device voltage miss at both crossings as at the CI corners, and the pending
rows meksc:case:sky130_ss_cold_low and meksc:case:sky130_ff_hot_high carry
those figures until the full-table configuration holds the crossings.

3.3 Findings
------------

The table below holds the findings C1 to C4 of the crossing run, with the
failing case, its severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - C1
     - The first extracted converter read 12.09 kOhm at ss_cold and
       14.2 kOhm at ss, -40 C with the passives low, against 12 kOhm. Its
       switch and wiring part at ss_cold was about 4.3 kOhm.
     - serious
     - ss_cold_low is the sizing corner, with 176 units and switches about
       1.6 times wider. The crossings are corners of
       signoff/tree_pump_sky130_crossings.toml, run by
       ``make study-crossings`` outside CI.
     - Section 3.2, the study run. The CI row output_resistance reads
       7.01, 7.19 and 7.52 kOhm at tt, ss_cold and ff_hot after
       extraction, in the CI run of Section 3.4.
   * - C2
     - A 1, 2, 4, 8 bank over 27 main units leaves 108 units at code 0, and
       at ff_hot_high every code lies above the window.
     - serious
     - A bank of 2, 4, 8 and 16 units over 14 main units, 56 units at code
       0. The trim weight check expects lsb_units x 2^k, with lsb_units from
       the generator's trim bank.
     - The trim bench at ff_hot_high calibrates to code 3
       after extraction (Section 3.2), and code 0 reads 1.4223 V at 20 uA
       on the schematic and 1.3804 V extracted. ``make check-trim`` passes with plates of 2,
       4, 8 and 16 units, and tests/test_trim_weight.py holds a case one
       unit over and one under every weight, each in both orders. The
       fault trim_weights_reversed fails the check on all four bits.
   * - C3
     - 10.5 kOhm on the schematic at the slow crossing leaves no room for
       the 2 kOhm that extraction added.
     - serious
     - The schematic is held to 9.7 kOhm at ss_cold_low, code 15.
     - Section 3.2. tests/test_sizing.py holds the named widths to the
       sizing code and the hand figure at ss_cold_low under 9.7 kOhm, and
       tests/test_hand_figures.py compares the load bench at tt with the
       charge transfer expression within 15 percent.
   * - C4
     - With 176 units the halved pump keeps the equivalent of 88 units at
       code 15 and trims into the window.
     - moderate
     - flying_cap_halved on output_resistance is the fault's catch, and
       vout_trimmed joins efficiency as its listed miss. The design is not
       made weaker to keep the catch.
     - In the CI run of Section 3.4 the fault flying_cap_halved reads 12.16 to 14.20 kOhm and
       is caught. flying_cap_halved_trimmed calibrates to codes 13, 11 and
       15 with vout_20u of 1.5007, 1.4967 and 1.4961 V at tt, ss_cold and
       ff_hot, inside the window. It stays in the pending list as a listed
       miss, and so does flying_cap_halved_efficiency, whose row fails
       without the fault.

3.4 Extracted converter in CI
-----------------------------

The figures below come from the CI run of commit 081f278 on a clean clone
with two cores, ``taskset -c 0,1 bash .ci/run``, 2026-12-23, which ended in
SIGNOFF OPEN, and equal those of
``signoff run signoff/tree_pump_sky130_ci.toml -v -j 5`` in the project
folder on the same sources. DRC, LVS and extraction pass on all six cells.
The converter measures 96,545 um2 against the 120,000 um2 row, and 108,954
um2 with the reservoir. The table gives the load, phases and startup benches.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - rout_kohm
     - gap_ns
     - vout_end (V), 20 us
     - t90_us
     - vdevice_max, startup (V)
   * - tt
     - 7.012
     - 2.652
     - 1.704
     - 5.92
     - 1.99
   * - ss_cold
     - 7.191
     - 3.298
     - 1.714
     - 6.83
     - 1.983
   * - ff_hot
     - 7.515
     - 2.181
     - 1.687
     - 5.91
     - 1.978

Under mismatch at tt the gap reads 2.891, 2.725 and 2.802 ns. The next table
gives the trim bench.

.. list-table::
   :header-rows: 1
   :widths: 12 8 11 11 11 12 12 11 12

   * - Corner
     - code
     - vout_nl
     - vout_20u
     - eta_20u_pct
     - rout_trim_kohm
     - iin_20u_ua
     - idd_20u_ua
     - vdevice_max
   * - tt
     - 4
     - 1.7484
     - 1.5002
     - 52.97
     - 12.41
     - 71.80
     - 7.537
     - 1.987
   * - ss_cold
     - 3
     - 1.7537
     - 1.5039
     - 53.35
     - 12.49
     - 72.06
     - 7.299
     - 1.981
   * - ff_hot
     - 5
     - 1.7493
     - 1.4988
     - 46.65
     - 12.53
     - 72.23
     - 11.62
     - 1.976

The three Monte Carlo samples at tt calibrate to code 4 with vout_20u from
1.50016 to 1.50021 V. Code 15 reads 1.6536 V at ss_cold and code 0 reads
1.2774 V at ff_hot. Against commit ddf6d78, output_resistance is now met
with 4.5 kOhm to spare, and vout_unloaded, vout_trimmed, nonoverlap_gap,
area, starts_from_empty, vout_trimmed_mc and nonoverlap_gap_mc stay met. The
efficiency and both device voltage rows still miss, by the wiring of the
first floorplan, and stand in the pending list with these figures. The
schematic reads 73.8 percent at tt and 63.4 percent at ff_hot (the study
run of Section 3.2), so the loss is the layout's.

The faults flying_cap_halved (12.71, 12.16 and 14.20 kOhm) and
switches_minimum are caught on output_resistance, and both leave the
pending list. switches_minimum is caught because its load bench does not
settle at 10 uA within eight blocks at any corner and prints no figure.
flying_cap_halved_trimmed is the listed miss C4, and
flying_cap_halved_efficiency stays pending because its row fails without the
fault. delay_chain_removed reads 0.235 to 0.486 ns and is caught, and
trim_weights_reversed fails ``make check-trim`` on all four bits.

4 Third review
==============

4.1 State of the design
-----------------------

The third review of the plan, after the first extracted converter, raised the
cases T1 to T5. The converter is still drawn as one strip under a met3
channel. This round prepares the branch tiles on the schematic. Every gate,
delay stage and level shifter has its PMOS at 0.25 um, the delay chain is
sized on the schematic for about 3 ns at tt, and the second clock buffer is
three times wider. doc/power.rst gives the design, the leakage and supply
studies, the gap, the efficiency at the CI corners and the wiring-loss
decomposition, each with its run. ``make study-power`` and
``make study-wiring`` run the studies outside CI.

4.2 Findings
------------

The table below holds the findings T1 to T5, with the failing case, its
severity, the fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 27 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - T1
     - The extracted IIN budget lay below the shield floor of about 30 nA a
       unit, and 3.0 uA of the 6.06 uA that the schematic drew from VDD at
       ff_hot was static.
     - serious
     - The shield has its own line, and the IDD lines are 1.0 uA of wiring
       and 0.5 uA of leakage at ff_hot. Every PMOS of the logic, the delay
       stages and the level shifters is 0.25 um long, since a
       minimum-length pfet_01v8 leaks about 160 nA/um at ff and 125 C.
     - ``python -m meksc.studies.leakage`` at ff_hot, doc/power.rst,
       Section 2. The worst state drew 3.2055 uA on the netlist of commit
       39f0045, 1.94 uA of it in the phase drivers and 0.91 uA in the level
       shifters, and 3.19 uA of the whole through off PMOS. It draws
       0.0072 uA now.
       tests/test_leakage_study.py holds the schematic to 0.5 uA and
       compares the study with the hierarchical netlist, static at ff_hot
       and running at tt. The wiring lines are measured in doc/power.rst,
       Section 7, and miss on the strip layout.
   * - T2
     - The chain gave 0.84 ns at tt on the schematic and rested on wiring,
       so a floorplan with less wiring would break the 1 ns row at ff_hot
       under mismatch.
     - serious
     - Limiters of 3.0 and 1.2 um and loads of 1.0 um give 3.23 ns at tt on
       the schematic, with no wiring. The chain draws 0.49 uA, 18.6 percent
       of IDD at tt.
     - ``python -m meksc.studies.gap``, doc/power.rst, Section 4. On the
       schematic the gap at ff_hot reads 3.022 ns and 2.889 to 3.011 ns
       under three samples, and tests/test_gap_study.py holds it to 1 ns,
       which the netlist of commit 39f0045 fails at 0.692 ns. After
       extraction it reads 6.605 ns at ff_hot and 6.498 to 6.875 ns under
       the same samples. Two other chains and smaller drivers were run, and
       Section 4 of doc/power.rst records why they were left.
   * - T3
     - The SG13G2 gate charge left less than the layout spends, about 56
       percent at ff_hot, because 167 fF of wiring on gates that swing to
       VHI = 2.4 V costs about 4.8 uW.
     - serious
     - The gate is stated as input power with the shield line added, and
       each tile has its own level shifters and final drivers, so that only
       VDD-level phases cross the middle.
     - On SKY130, the signoff run of commit d60afbc, 2026-12-23
       (doc/tiles.rst, Sections 1 and 5). Only the phases, EN, ENB and the
       supplies cross the middle row, no net of a branch leaves its tile,
       and the extracted efficiency reads 61.16, 61.28 and 60.80 percent at
       tt, ss_cold and ff_hot. VHI is VDD on SKY130, so the per-tile
       shifters and final drivers wait for the SG13G2 drive rail. SG13G2 is
       not built, and no run covers its gate charge.
   * - T4
     - The run-time table did not follow from its rates, and the start-up
       saving was void.
     - serious
     - The start-up run ends at 20 us, and each settled point is to become
       cheaper in one transient per search.
     - The start-up bench of the crossing sizing ends at 20 us (Section
       3.4). The bench rework of the issue after the branch tiles covers the
       rest. doc/runtime.md, Section 13, records this round's CI.
   * - T5
     - A delay-stage node has 4.6 of its 21.7 fF to the clock net, and a
       kick of 8 percent of a 1.8 V edge on a weakly held node breaks the
       1.95 V rating.
     - moderate
     - Every delay-stage node gets a VSS or VDD track against any net that
       switches at another moment.
     - The signoff run of commit d60afbc, 2026-12-23, and
       ``make study-crossings`` at that commit (doc/tiles.rst, Sections 5
       and 6). Each delay-stage node has its VSS shield track and the static
       nets lie between the VSS and VDD tracks, which tests of
       tests/test_converter_layout.py hold. The device voltage check on the
       extracted tiles reads 1.929, 1.897 and 1.901 V on the trim bench and
       1.899, 1.933 and 1.901 V on the start-up bench at tt, ss_cold and
       ff_hot, and 1.897 and 1.901 V at the two crossings. The worst device
       is the PH2 final PMOS, no longer a delay or static net. On the strip
       layout a NAND pull-down on the last delay node read 1.993 V at tt.

4.3 Faults after this round
---------------------------

The CI run of commit fa02e51 (doc/runtime.md, Section 13) ran the fixed
list of nine faults on the changed phase generator. Seven were caught. The
two that were not are the listed misses R7 and C4, whose figures the table
below gives from that run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Fault and figure
     - tt
     - ss_cold
     - ff_hot
   * - flying_cap_halved, output_resistance (kOhm)
     - 12.78
     - 12.41
     - 14.26
   * - flying_cap_halved_trimmed, code and vout_20u (V)
     - 13, 1.5002
     - 11, 1.4964
     - 15, 1.4982
   * - flying_cap_halved_efficiency, efficiency (percent)
     - 53.16
     - 53.18
     - 51.57
   * - no fault, efficiency (percent)
     - 52.06
     - 52.11
     - 50.41
   * - delay_chain_removed, nonoverlap_gap (ns)
     - 0.519
     - 0.653
     - 0.396

flying_cap_halved is caught on output_resistance at every corner, and the
halved pump still trims into the window and reads no lower efficiency than
the whole one, so both misses stay listed. delay_chain_removed is caught on
the gap row at every corner.

The efficiency and vout_trimmed rows miss delay_chain_removed, which stays a
listed miss. ``signoff sim signoff/tree_pump_sky130_ci.toml trim --schematic
--corner tt,ss_cold,ff_hot --samples 0 -j 3`` on a patched copy of commit
69632ec, 2026-12-23, reads 74.74, 75.20 and 73.21 percent at tt, ss_cold and
ff_hot, above the whole design, with vout_20u of 1.5030, 1.5057 and 1.4928 V
inside the window. The chain no longer draws from VDD. The device voltage
check fails at ss_cold alone, where a NAND pull-down reads 2.021 V drain to
source.

4.4 Faults on the branch tiles
------------------------------

The signoff run of commit d60afbc, 2026-12-23, ran the same nine faults on
the branch tiles, where the efficiency, device_voltage and output_resistance
rows pass without a fault. Seven were caught. flying_cap_halved reads 12.81,
12.35 and 14.29 kOhm at tt, ss_cold and ff_hot, and switches_minimum leaves
VOUT unsettled at 10 uA, so both catch on output_resistance.
flying_cap_halved_efficiency now runs on a passing design and still misses,
at 62.58, 63.21 and 61.30 percent against 61.16, 61.28 and 60.80 percent,
because the halved units carry half the met3 over the shield. It stays a
listed miss with R7, and flying_cap_halved_trimmed with C4. doc/tiles.rst,
Section 7, gives every figure.

5 SG13G2 primitives
===================

5.1 Design
----------

The SG13G2 adapter ``meksc.kits.sg13g2`` sits beside the SKY130 one, and
``meksc.primitives.params.cells(kit)`` gives every primitive of either kit
from one call. The cells are drawn with the kit's SG13_dev PCells, which
``meksc.layout.pcell`` loads into klayout.db from the kit's Python library.
The switch takes its device class from a parameter of the instance, low for
sg13_lv_nmos and sg13_lv_pmos and high for sg13_hv_nmos and sg13_hv_pmos,
with one thick oxide over both devices of the high class. The unit-MiM arrays
place cmim units of 21 um at a 22.8 um pitch, with their Metal5 bottom plates
joined into one plate and a TopMetal1 plate over the tops, inside a ring of
cmim dummies of 2.4 um on VSS. The shield under each array is Metal1, drawn as
strips under the unit columns, because a plate wider than 30 um would need
slits. The reservoir stacks 36 units over seven rows of sg13_hv_nmos gates.

The kit's tap PCells carry labels that make the kit's own LVS deck extract
each tap as a device with the area and edge of its diffusion. Every tap that
an SG13G2 drawing places is therefore a ptap1 or ntap1 of the same size in
the schematic, from ``meksc.layout.taps``, with the NMOS bulks on the
substrate net that the ptap1 ties to VSS and the PMOS bulks on the well that
the ntap1 ties to VDD. signoff's LVS reads the taps as wires. The guard ring
is flat in both kits' schematics, because its p+ ring ties the same substrate
as the switch's own tap strip.

5.2 Findings on SG13G2
----------------------

The findings of the plan reviews that concern the SG13G2 primitives are
listed below with what covers them so far. The figures come from ``signoff
run signoff/tree_pump_sg13g2_ci.toml -v`` at commit 977268c, 2026-12-24,
which ended in SIGNOFF OPEN with drc, lvs, pex, lock and faults passing, and
from ``make check-reservoir`` and ``make check-kit-lvs`` at commit 5720201.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Rule
     - Coverage on SG13G2
   * - R9
     - The reservoir is its own cell of about 100 pF within 23,000 um2, and
       the dummy rings use narrow units.
     - The reservoir measures 22,323 um2. Its extracted netlist reads
       104.07 pF in an AC run at tt with VOUT at 1.5 V, 4.1 percent under
       the hand figure of 108.57 pF from the oxide of 91 gates of 20 x 10 um
       (84.63 pF) and 36 units (23.94 pF). The arrays use dummies of 2.4 um
       and the ring check passes on both. The converter area needs the
       converter.
   * - S1
     - Device classes are chosen at VIN = 0.72 V, so S0 and the stage-1 trim
       and tie switches are HV on SG13G2.
     - The switch's class is a parameter of the instance, and
       meksc_switch_hv is built with sg13_hv_nmos and sg13_hv_pmos of
       0.45 um and signed off on DRC, both LVS decks and extraction. The
       choice for each switch of the converter and the device voltage check
       at VIN = 0.72 V come with the converter, and the pending row
       meksc:study:x1_peak_sg13g2 stands for them.
   * - F3
     - A pitch of at least 22.8 um and dummies of at least 2.4 um of MIM.
     - The adapter holds a unit of 21 um, a pitch of 22.8 um and dummies of
       2.4 um. The drawing refuses a smaller pitch or dummy, and the kit's
       DRC deck passes on both arrays.

5.3 Cells
---------

The cells and their figures from the same signoff run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 46

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - Kit's LVS at 5720201
   * - meksc_switch
     - 69.1
     - 4.93
     - match, 4 devices, 8 nets
   * - meksc_switch_hv
     - 82.8
     - 5.61
     - match, 4 devices, 8 nets
   * - meksc_guard_ring
     - 265.2
     - 9.49
     - match, 5 devices, 9 nets
   * - meksc_mim_6x6
     - 22,082
     - 1,186
     - match, 1 device, 2 nets
   * - meksc_mim_12x12
     - 81,453
     - 4,283
     - match, 1 device, 2 nets
   * - meksc_reservoir
     - 22,323
     - 2,593
     - match, 3 devices, 3 nets

The kit's LVS combines parallel devices before it counts them, so an array's
units and dummies count as one device. The wiring of an array is mostly its
bottom plate over the Metal1 shield, 1,186 fF over the 36 units of the 6 x 6
array.

Four faults of the SG13G2 configuration were caught in that run. With the
plates shorted by a column of top vias, lvs reported TOP and BOT shorted on
meksc_mim_12x12 and the kit's LVS printed a fail for meksc_mim_6x6. The ring
check reported the deleted dummy ring and the deleted guard ring.


5.4 The kit's LVS deck
----------------------

``meksc.checks.kit_lvs`` runs the kit's run_lvs.py in flat mode, one run
folder a cell, and reads its verdict from the result database that the run
writes, where every circuit, net, device and pin pair must match. It does not
trust the script's exit code, because run_lvs.py exits 0 on a mismatch and
says so only in its log. The behaviours of the deck below were seen in runs
of the check on 2026-12-24, and the check meets each of them as the table
says. The deck is the kit's and was not changed.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Behaviour of the deck
     - What the check does
   * - The reader takes M, C, R, Q, L and D elements only, and keeps an
       Hdl21 subcircuit call of a kit device as an empty black box.
     - A prepared copy beside the run writes each kit device as its element,
       and the input netlist is left as it is.
   * - The RF MOS mapping purges the layout netlist of every device whose
       terminals are all on one net, and never purges the schematic.
     - The prepared copy leaves such devices out too, so the kit's LVS does
       not see the grounded dummies. The ring check holds the dummy ring.
   * - A port with no label gives a pin pair with one side empty whose status
       is a match.
     - Missing ports are flagged on the top circuit, and a one-sided pair
       fails.
   * - A cell whose devices are all purged, such as an array with its plates
       shorted, extracts no circuit at all.
     - A report with no circuit pair fails as a mismatch.
   * - The tap PCells carry labels that make each tap a device with the area
       and edge of its diffusion.
     - The schematics carry those taps (Section 5.1).


6 SG13G2 converter schematic
============================

6.1 State of the design
-----------------------

The SG13G2 converter ``meksc_tree_pump`` is built from the same generator
call as SKY130's, as a schematic, with the drive rail ``meksc_drive_rail``,
two phase shifters and three HV gate drivers in each branch, and the TRIM
level shifters in the middle row. The SG13G2 converter note
(doc/sg13g2_converter.md) gives its design and figures. The figures below
come from ``signoff run signoff/tree_pump_sg13g2_ci.toml -j 6 -v`` in the
project folder on 2026-12-24 at commit 09aaac9, where signoff judged the
item ROW/schematic of every binding row at tt, ss_cold and ff_hot and at
three Monte Carlo samples at tt, and met each of them. The run ended in
SIGNOFF OPEN, with each main item on the pending list until the layout
exists. The benches carry the shield capacitance of the flying bottom
plates (the SG13G2 converter note, Section 9). The trim bench of sample 1
ran again after a step too small.

6.2 Findings on the SG13G2 converter
------------------------------------

The findings of the plan reviews that the SG13G2 converter schematic
answers are listed below with the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 8 36 56

   * - Finding
     - Rule
     - Coverage on SG13G2
   * - R1
     - VHI is 2 VDD from a VDD-fed doubler, and the wells of S1 and S2
       follow the higher terminal.
     - ``meksc_drive_rail`` makes VHI, which sat at 2.27 to 2.30 V in the
       running converter. The load bench at code 15 read 8.264, 8.375 and
       9.009 kOhm at tt, ss_cold and ff_hot against 12, and 9.887 and
       10.326 kOhm at the slow crossings in the model of the sizing sheet.
   * - R2
     - The schematic shows its efficiency at the three CI corners before
       its layout starts.
     - With the shield line of 2.201 uW in the bench, the trim bench read
       65.22, 66.56 and 63.97 percent at tt, ss_cold and ff_hot, so the gate
       is not met at tt against 67 and met at ff_hot against 63. The loss
       budget and four attempts are in the SG13G2 converter note, Section 4,
       and meksc:gate:efficiency_sg13g2 stands on the pending list.
   * - R3
     - starts_from_empty at every corner.
     - The startup bench from all nodes at 0 V, code 0, no load, read
       1.7454, 1.7512 and 1.7370 V at 20 us, and t90 of 8.52, 8.71 and
       8.71 us, at tt, ss_cold and ff_hot.
   * - R4
     - TRIM[3:0] is shifted once, statically, to VHI, and code 0 is
       simulated at the fast corner.
     - Four shifters in the middle row drive the HV enable and tie
       switches of both branches. The trim bench at ff_hot read 1.1124 V at
       code 0 and 20 uA, and at ss_cold 1.6302 V at code 15, so the window
       lies inside the trim range. ``make check-trim KITS=sg13g2`` counts
       2, 4, 8 and 16 units for the four bits on the schematic netlist.
   * - S1
     - Device classes are chosen at VIN = 0.72 V, and the device voltage
       check runs on SG13G2 at 0.72 V too.
     - S0, S1, S2, the bulk switches and every trim and tie switch are HV,
       each with its reason in the generator. At VIN = 0.6 V the CI rows
       read at most 1.2922 V on the LV devices and 2.5763 V on the HV
       devices. At VIN = 0.72 V the start from empty read at most 1.2920
       and 2.5739 V over the three corners and the unloaded point at tt
       1.2645 and 2.5513 V (the SG13G2 converter note, Section 6). The
       unloaded points at ss_cold and ff_hot at 0.72 V have not run to
       their end, and meksc:study:x1_peak_sg13g2 stands for them.
   * - F1
     - 10 main units and a bank of 2, 4, 8 and 16 for each capacitor, with
       code 0 at ff, -40 C, cap wcs.
     - The generator builds that split, 160 units at code 15 and 40 at
       code 0. The sizing sheet gives 1.243 V at code 0 and 20 uA at
       ff_cold_wcs, and ``make study-crossings-sg13g2`` read 1.2332 V there
       on the schematic (the SG13G2 converter note, Section 3).
   * - F2
     - Sizing at ss, cap bcs, at both -40 C and 125 C, and a crossings study
       with ff at both temperatures and cap wcs.
     - ``sizing_corners`` of the adapter names ss_cold_bcs and ss_hot_bcs,
       and every width is the larger of the two. The model gives 9.887
       and 10.326 kOhm against 10.7, and the load bench on the schematic
       read 9.605 and 10.066 kOhm. signoff/tree_pump_sg13g2_crossings.toml
       holds the four crossings.
   * - F3
     - A pitch of at least 22.8 um and dummies of at least 2.4 um.
     - Unchanged from Section 5.2. The area sheet measures the ring of
       5.9 um a side on the built arrays.
   * - F4
     - The area from the drawn pitch and the sized devices before the
       layout starts, against 25,000 and 115,200 um2.
     - ``python -m meksc.studies.area --kit sg13g2`` gives 93,138 um2 of
       arrays and 31,639 um2 for the rest, 124,778 um2 in all, over both
       budgets and the 120,000 um2 row. meksc:budget:area_sg13g2 stands on
       the pending list.
   * - F5
     - The tile code derives its shape from the units and groups of each
       capacitor.
     - The SKY130 tiles hold their units, which the LVS of the extracted
       converter in the SKY130 CI sign-off and
       tests/test_converter_layout.py hold. The SG13G2 tile shape is taken
       from the same code by the area sheet, 10 by 8 slots a tile.

6.3 Faults on the SG13G2 converter
----------------------------------

The four faults of the SG13G2 converter were each caught in the sign-off run
of Section 6.1. flying_cap_halved and switches_minimum were caught by
``make check-sizing KITS=sg13g2``, whose sizing arithmetic no longer gives
the named widths. delay_chain_removed was caught by nonoverlap_gap/schematic
at -0.892 to -0.857 ns, and trim_weights_reversed by ``make check-trim
KITS=sg13g2``. The load bench on the patched copies, outside CI, is in the
SG13G2 converter note, Section 8.
