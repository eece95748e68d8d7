.. ------------------------------------------------------------------------------
.. doc/power.rst
.. Power of the SKY130 converter, before the branch tiles.
.. ------------------------------------------------------------------------------

=========================
Tree pump converter power
=========================

1 Design
========

The SKY130 converter ``meksc_tree_pump`` draws its switch gate charge, its
phase generator and its level shifters from VDD, and its flying capacitors
and their wiring from VIN. The meksc architecture, Section 3.4, budgets both
supplies at tt, 20 uA and the calibrated code. This document holds the
studies that judge that budget before the converter is redrawn as two branch
tiles, and doc/tiles.rst holds the tiles. The phase generator was changed for it, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter of the phase generator and level shifters
     - Before
     - Now
     - Unit
   * - PMOS length of every gate, delay stage and level shifter
     - 0.15
     - 0.25
     - um
   * - Limiter length of the slow-falling stages (limiter_n)
     - 1.0
     - 3.0
     - um
   * - Limiter length of the slow-rising stages (limiter_p)
     - 0.4
     - 1.2
     - um
   * - Side of each delay-stage load (delay_load)
     - 0.7
     - 1.0
     - um
   * - Side of the NMOS load on each NAND stack node (nand_stack)
     - 0.7
     - 1.0
     - um
   * - Second clock buffer, NMOS and PMOS width (clock_wn, clock_wp)
     - 0.42 and 0.84
     - 1.26 and 2.52
     - um
   * - Tapered driver stages (driver_wn, driver_wp)
     - 0.84 and 3.0, 1.68 and 6.0
     - unchanged
     - um

The NMOS devices keep 0.15 um. Before is commit 39f0045, the last commit of
the crossing sizing, whose converter is that of commit 081f278. The
switches, the plate drivers and the trim banks are unchanged. The second
clock buffer drives the NANDs over the long clock track of the channel. At
its first width the clock track dipped to -0.28 V on every rising CLK edge
at ss_cold after extraction, as clock_bar fell and the buffer's NMOS turned
off before its PMOS took the node, and a NAND PMOS read 2.08 V gate to bulk. At three times the width the start-up bench at
ss_cold read 1.986 V, and the worst device moved elsewhere.

2 Static current at ff_hot
==========================

A minimum-length pfet_01v8 leaks about 160 nA/um with 1.8 V across it at
ff and 125 C, against 0.18 nA/um for the nfet_01v8. At 0.18 um the PMOS
leaks 6.8 nA/um and at 0.25 um 0.03 nA/um. These figures come from the
operating point of benches/hand/off_current.sp at ff_hot, which
tests/test_hand_figures.py runs and holds within 10 percent. Every off PMOS of the phase generator and the level
shifters therefore draws its share, and the drivers hold most of the width.

``python -m meksc.studies.leakage`` flattens the schematic netlist, feeds
every VDD pin of every MOS device through its own 0 V source, and solves the
operating point with VOUT held at 1.5 V, the clock held low or high and TRIM
at code 0 or 15. It reports the state that draws most. A current through a
PMOS whose gate is high is that PMOS's own leakage. A current through a PMOS
that is on leaks in what the PMOS feeds, mostly an NMOS that is off. The
table below gives each block at ff_hot, from
``make study-power STUDY_OUT=build/study`` on the sources of this document's
commit and the same study on the schematic netlist of commit 39f0045,
2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 15 15

   * - Block
     - Part
     - Before, PMOS off (uA)
     - Before, total (uA)
     - Now, PMOS off (uA)
     - Now, total (uA)
   * - phase generator
     - phase drivers
     - 1.9414
     - 1.9434
     - 0.0003
     - 0.0023
   * - level shifters
     - level shifter
     - 0.9117
     - 0.9126
     - 0.0015
     - 0.0027
   * - phase generator
     - NAND latch
     - 0.2141
     - 0.2142
     - 0.0001
     - 0.0001
   * - phase generator
     - clock buffer
     - 0.1072
     - 0.1073
     - 0.0001
     - 0.0003
   * - phase generator
     - delay chain
     - 0.0135
     - 0.0270
     - 0.0003
     - 0.0008
   * - branches a and b
     - trim switches and plate loads
     - 0.0002
     - 0.0010
     - 0.0008
     - 0.0010
   * - all
     - total, worst state
     - 3.1881
     - 3.2055
     - 0.0031
     - 0.0072

The worst state was clock low or high at code 15 before, and clock high at
code 0 now, where the four states lie within 0.0070 to 0.0072 uA. No NMOS
drew current from VDD in either. The static current at ff_hot is now 0.0072
uA against the line of 0.5 uA. The test
tests/test_leakage_study.py holds the schematic to that line and compares the
study's total with an operating point of the hierarchical netlist, 3.2055
against 3.2276 uA on the netlist of commit 39f0045, and within its bound of
1 percent or 0.5 nA on today's.

3 Supply current with the clock running
=======================================

With ``--running`` the same flat deck runs the clock for ten cycles at tt,
code 3, with VOUT held at 1.5 V, and averages each VDD pin over the last
five. A PMOS pin carries the charge that its gate pulls up, so the phase
drivers' share holds the gate charge of the switches and the plate drivers.
The table below gives the shares from the runs of Section 2.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Before (uA)
     - Now (uA)
     - Share now
   * - phase drivers, switch and plate driver gates included
     - 1.712
     - 1.778
     - 67.4 percent
   * - delay chain
     - 0.282
     - 0.490
     - 18.6 percent
   * - NAND latch
     - 0.185
     - 0.234
     - 8.9 percent
   * - clock buffer
     - 0.078
     - 0.134
     - 5.1 percent
   * - level shifters, branches
     - 0.004
     - 0.001
     - 0.0 percent
   * - total
     - 2.260
     - 2.638
     - 100 percent

The trim bench at tt, code 3, reads 2.683 uA on the same schematic (Section
5), 1.7 percent over the running study, whose VOUT is held instead of loaded.
The delay chain draws 0.49 uA, 18.6 percent of IDD at tt, mostly in its load capacitors of 1.0 um and in the
gates of the next stage during the slow edges. A chain of limiters of 7.0 and
2.8 um with loads of 0.7 um gave the same gap on the schematic for 0.34 uA,
but its weakly held nodes read 2.03 V after extraction (Section 4).

4 Non-overlap gap
=================

The gap is measured by benches/phases.sp from the opening gate's 90 percent
point to the closing gate's 10 percent point. ``python -m meksc.studies.gap``
runs the same bench at any corner of a configuration, with mismatch drawn
from seed n for sample n, so that the fast hot corner is run under mismatch,
which the locked table does not ask. The table below gives the schematic at
the three CI corners, from the runs of Section 2.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Before, nominal (ns)
     - Before, samples 1 to 3 (ns)
     - Now, nominal (ns)
     - Now, samples 1 to 3 (ns)
   * - tt
     - 0.828
     - 0.800 to 0.837
     - 3.234
     - 3.085 to 3.241
   * - ss_cold
     - 1.003
     - 0.963 to 1.023
     - 3.559
     - 3.422 to 3.589
   * - ff_hot
     - 0.719
     - 0.692 to 0.721
     - 3.022
     - 2.889 to 3.011

The chain is sized for about 3 ns at tt after the slowest gate driver, with
longer limiters and larger loads and no wiring. tests/test_gap_study.py holds
the schematic gap at ff_hot and its three samples to 1 ns or more, and the
gap at tt between 2.5 and 4.0 ns. The same test fails on the netlist of
commit 39f0045, whose least gap at ff_hot is 0.692 ns.

Extraction adds the wiring of the delay nodes, which a current-limited stage
charges slowly. The table below gives the extracted converter, from
``taskset -c 0-5 signoff run signoff/tree_pump_sky130_ci.toml -v -j 6`` in
the project folder on the sources of commit 4466650, 2026-12-23, and from
the gap study on that run's extracted netlists at ff_hot, which signoff runs
without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Nominal (ns)
     - Samples 1 to 3 (ns)
     - Source of the samples
   * - tt
     - 7.372
     - 7.143 to 7.808
     - signoff run
   * - ss_cold
     - 8.263
     - not run
     -
   * - ff_hot
     - 6.605
     - 6.498 to 6.875
     - gap study

The gap study reads 6.605 ns at ff_hot on the extracted netlists, the figure
of signoff's own phases run, as a second simulation of that figure. The
extracted gap is about twice the schematic's, and the branch tiles remove
most of that wiring, which leaves the schematic's 2.9 ns under mismatch.

Two other chains were run before this one. Limiters of 7.0 and 2.8 um with
loads of 0.7 um gave 3.16 ns at tt on the schematic and 10.5 ns after
extraction, and lifted a delay node to 2.03 V by coupling. Final drivers of
1.5 and 3.0 um, which cut IDD at tt to 1.94 uA on the schematic, read a gap
of -0.36 to -0.43 ns after extraction. PH1B couples into PH2B along the
channel when phase 1 opens, and PH2B, held by the weaker driver, dips past
its 90 percent point 13 ns before phase 2 closes. The drivers therefore keep
their widths until the branch tiles remove that channel.

5 Efficiency at the CI corners
==============================

The table below gives the trim bench at the calibrated code. The schematic
figures come from
``signoff sim signoff/tree_pump_sky130_ci.toml trim load --schematic --corner tt,ss_cold,ff_hot --samples 0``,
and the before figures from the crossings study of commit 081f278, on the
same schematic of the converter's switches.

The before columns are the schematic at commit 081f278 and the CI run of
that commit, and the now columns the schematic runs above and the signoff run
of Section 4. IIN and IDD are in uA and the efficiency in percent.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 14 14 14 14

   * - Corner
     - View
     - Code
     - Efficiency, before
     - Efficiency, now
     - IIN, now
     - IDD, now (before)
   * - tt
     - schematic
     - 3
     - 73.83
     - 72.79
     - 60.77
     - 2.683 (2.361)
   * - ss_cold
     - schematic
     - 2
     - 74.96
     - 73.42
     - 60.79
     - 2.527 (2.043)
   * - ff_hot
     - schematic
     - 4
     - 63.45
     - 71.09
     - 60.89
     - 3.026 (5.831)
   * - tt
     - extracted
     - 4
     - 52.97
     - 52.06
     - 71.80
     - 8.079 (7.537)
   * - ss_cold
     - extracted
     - 3
     - 53.35
     - 52.11
     - 72.21
     - 7.878 (7.299)
   * - ff_hot
     - extracted
     - 5
     - 46.65
     - 50.41
     - 72.53
     - 8.811 (11.62)

The codes are those of both runs. At ff_hot the static current no longer
costs 2.8 uA, and the schematic gains 7.6 points there and the extracted
converter 3.8. At tt and ss_cold the longer PMOS gates, the larger delay loads
and the wider clock buffer add 0.3 to 0.5 uA of IDD on the schematic and 0.5
to 0.6 uA after extraction, and the efficiency loses 0.9 to 1.5 points. The extracted
efficiency misses the 60 percent row at every corner and stays in the
pending list. Every other row that the CI run of commit 081f278 met is met
after extraction in the signoff run of Section 4. The schematic reads
vdevice_max of 1.895, 1.890 and 1.917 V at tt, ss_cold and ff_hot, and the
extracted converter 1.993, 1.987 and 1.999 V on the trim bench and 1.995,
1.986 and 1.999 V on the start-up bench, against 1.987, 1.981 and 1.976 V
and 1.990, 1.983 and 1.978 V at commit 081f278. These rows stay pending.

6 Wiring-loss decomposition
===========================

``python -m meksc.studies.wiring`` takes the extracted converter and a class
of wiring capacitance, writes a copy without the C lines of that class, and
settles one point at tt, 20 uA and code 4 through ``meksc.calibrate``, with
the extracted reservoir on VOUT. The figures below were run with the point
deck of their commit, one ngspice run a point with a 1 us hold, which
benches/converter.sp has since replaced. A C line belongs to
a class when either of its nets does. bottom_vss takes only the lines from a
main bottom plate to VSS, and bottom_top only those from a bottom plate to
its own top plate. The classes come from the generator's nets, so that the
same study judges the branch tiles. The table below gives every class, from
``taskset -c 6,7 make study-wiring JOBS=2 STUDY_OUT=build/study`` on the
sources of commit 4466650, 2026-12-23, which extracts the converter and the
reservoir again with ``signoff extract``. No layout source has changed since
that commit, and the CI run of commit fa02e51 (doc/runtime.md, Section 13)
extracted the same 3,885 capacitors and 10,415 fF.

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 11 11 12 14

   * - Capacitance removed
     - C lines
     - fF
     - IIN (uA)
     - IDD (uA)
     - Efficiency
     - VOUT (V)
   * - none
     - 0
     - 0
     - 71.93
     - 8.089
     - 51.96
     - 1.4995
   * - every wiring capacitance (all)
     - 3,885
     - 10,415
     - 60.81
     - 2.652
     - 74.04
     - 1.5276
   * - on the phase and logic nets (logic)
     - 2,362
     - 1,100
     - 70.97
     - 2.678
     - 63.51
     - 1.5054
   * - on the bottom and trim plates (plates)
     - 2,347
     - 8,584
     - 62.35
     - 7.448
     - 59.62
     - 1.5148
   * - on the trim plates alone (trim)
     - 1,995
     - 6,061
     - 64.76
     - 7.578
     - 57.99
     - 1.5222
   * - bottom plates to VSS alone (bottom_vss)
     - 16
     - 575
     - 70.20
     - 8.102
     - 52.89
     - 1.4995
   * - bottom plate to its own top plate (bottom_top)
     - 16
     - 1,799
     - 71.86
     - 8.087
     - 51.71
     - 1.4911

The code is fixed, so VOUT moves with the class and each efficiency carries
that move. The class none reads 71.93 uA, 8.089 uA and 51.96 percent, against
71.80 uA, 8.079 uA and 52.06 percent of the CI trim bench at tt on the same
code, a second simulation of the study's point through another preset. The
point took 26 to 98 s of one core.

The meksc architecture, Section 5.1, measured the first layout at code 3.
This layout holds 176 units in place of 136, wider switches and the changed
phase generator, so the classes are compared with it through the schematic.
With every wiring capacitance removed the plan read 60.6 uA, 1.93 uA and
76.5 percent, and this layout reads 60.81 uA, 2.652 uA and 74.04 percent.
With IDD at the plan's 1.93 uA the same point would read 76.45 percent, so
the 2.5 points lie in the schematic's IDD, which the crossing sizing and this
phase generator raised. The class logic reads 63.51 percent against the
plan's 65.9, and its IDD of 2.678 uA against 1.93 uA accounts for the same
difference.

7 Budget lines
==============

The table below sets the figures of Sections 2, 5 and 6 against the lines of
the meksc architecture, Section 3.4, "Item after extraction", at tt, 20 uA
and the calibrated code. The study has no class for the shield alone, so the
shield and plate wiring lines are judged together by the class plates.

.. list-table::
   :header-rows: 1
   :widths: 44 16 20 20

   * - Item after extraction, tt, 20 uA
     - SKY130 budget
     - First SKY130 layout
     - This layout
   * - IIN above 3 IOUT, shield and plate wiring (plates)
     - 6.1 uA
     - about 9.4 uA
     - 9.58 uA
   * - IDD above the schematic, phase and logic wiring (logic)
     - 1.0 uA
     - 5.3 uA
     - 5.41 uA
   * - IDD with the clock stopped, ff_hot, schematic
     - 0.5 uA
     - 3.0 uA
     - 0.0072 uA
   * - Efficiency at tt
     - 66 percent
     - 54.1 percent
     - 52.06 percent
   * - Efficiency at ff_hot
     - 62 percent
     - 47.1 percent
     - 50.41 percent

The leakage line is met on the schematic. The plate and logic lines miss by
the channel's wiring, 3.5 uA of IIN and 4.4 uA of IDD over their lines, and
the branch tiles are drawn to remove it. The first layout's plate figure is
the sum of its two lines in the plan's table.
