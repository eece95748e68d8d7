.. ------------------------------------------------------------------------------
.. doc/tiles.rst
.. SKY130 converter drawn as two branch tiles.
.. ------------------------------------------------------------------------------

=====================================
Tree pump converter as branch tiles
=====================================

1 Design
========

The SKY130 converter ``meksc_tree_pump`` is drawn from the same generator
call as two branch tiles with a middle row between them, as the meksc
architecture, Section 5.1, plans. ``make picture`` draws the floorplan from
the built GDS into build/sky130/meksc_tree_pump.png. The table below gives
the parts from bottom to top.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Part
     - Height (um)
     - Contents
   * - tile A, mirrored
     - 118.2
     - C1 and C2 of branch A side by side, 4 rows of 11 units each, with
       the dummy ring and li shield, then the branch's channel and its row
       of guard-ringed device groups facing the middle
   * - middle row
     - 22.3
     - phase generator and TRIM level shifters with their channel, and the
       crossing columns
   * - tile B
     - 118.9
     - the same for branch B, upright, its device row facing the middle

The converter is 451.44 by 259.42 um, 117,113 um2 against the row's 120,000,
where the strip layout measured 99,220 um2. The two extra channels and the
middle row cost the height.

Each capacitor fills its 44 places by columns from the outer edge of the
tile, upward from the row next to the switches. The 16, 8, 4 and 2-unit
trim groups go first and the main group last, toward the middle of the tile,
so that every group is one piece of met3 with a unit on that row. The
generator fails with the group's name when a group cannot be placed so. Each
group lands on met2 in a gap of that row, under its own units or in the gap
between two of them, and so reaches its switch under no other unit. Each top
plate leaves on met5 from the innermost column of its capacitor.

The groups of a tile's device row are the trim switches of C1, the power
devices (S0, S1, S2, the bulk switches, the bottom-plate drivers and the
plate loads) and the trim switches of C2, each split into NMOS and PMOS,
placed under the plates they reach. The middle row holds the phase
generator and the shifters. Its gates are placed by a search for the least
summed net span, with the four phases drawn to the end of the generator
that faces the tiles' power groups.

Only the four phases, EN and ENB and the supplies cross to the tiles. Each
phase, EN and ENB crosses beside its driver on a met2 column with no pin on
either side, the supplies on columns round the middle of the tiles, and
every net of a branch stays in its tile. On SKY130 the drive rail VHI is VDD, so the phases are the
VDD-level nets that Section 5.1 lets cross. There are no phase level
shifters on this kit, and the final phase drivers stay in the phase
generator. The per-tile shifters and drivers of Section 5.1 are to be built with
the SG13G2 drive rail, which is pending (meksc:cell:level_shifter,
meksc:cell:drive_rail).

Every channel lays its switching nets next to the device row, then the VSS
track, the static nets (TRIM, EN, ENB and the shifters' nodes) and the
delay-stage nodes, the VDD track, and VIN and VOUT. The delay-stage nodes share lanes end to end, and a VSS
shield track stands between two such lanes wherever they run side by side,
tied to the VSS track through a column on a slot that no pin takes. The
supplies are the channel's 1.2 um met3 tracks and several crossing columns
each. They were not widened further, because the area row leaves 2,900 um2.

2 Phase drivers
===============

The tiles shortened the phase wiring, and the final phase drivers were then
resized. The table below gives the trim point of the extracted converter
with nothing removed, from ``python -m meksc.studies.wiring
build/extracted/meksc_tree_pump.spice none`` at ff_hot, code 5, and at tt,
code 3, on scratch copies of commit 8b939ac with only driver_wn and
driver_wp changed, each built and extracted with ``signoff extract``,
2026-12-23. Widths are NMOS and PMOS in um, predriver then final stage.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Drivers
     - IDD ff_hot (uA)
     - Efficiency ff_hot
     - IDD tt (uA)
     - Efficiency tt
   * - 0.84/1.68, 3.0/6.0 (commit 8b939ac)
     - 6.718
     - 57.93
     - 5.853
     - 59.19
   * - 0.84/1.68, 4.0/3.0
     - 6.239
     - 58.88
     - 5.734
     - 59.42
   * - 0.84/1.68, 1.5/3.0
     - 6.313
     - 58.72
     - 5.379
     - 60.17
   * - 0.84/1.68, 3.0/3.0
     - 6.109
     - 59.15
     - 5.583
     - 59.75
   * - 0.84/1.68, 2.5/2.0
     - 5.884
     - 59.62
     - 5.451
     - 60.03
   * - 0.84/1.68, 3.0/2.0
     - 5.903
     - 59.58
     - 5.454
     - 60.02
   * - 0.84/1.68, 2.0/2.0
     - 5.801
     - 59.79
     - 5.363
     - 60.20
   * - 0.84/1.68, 2.0/1.5
     - 5.759
     - 59.87
     - 5.316
     - 60.31
   * - 0.84/1.68, 1.5/1.5
     - 5.716
     - 59.97
     - 5.245
     - 60.46
   * - 0.84/1.68, 1.0/1.0
     - 5.707
     - 59.98
     - 5.137
     - 60.69
   * - 0.6/1.2, 2.0/1.5
     - 5.636
     - 60.14
     - 5.245
     - 60.45
   * - 0.42/0.84, 1.5/1.5
     - 5.683
     - 60.04
     - 5.059
     - 60.88
   * - 0.42/0.84, 1.0/1.0 (commit d60afbc)
     - 5.353
     - 60.75
     - 4.944
     - 61.13

The final stage's own junctions and the predriver's slower edge into a wide
final stage cost more at ff_hot than the faster phases save. The last row is
the design. On the schematic, from ``make study-power`` at commit d60afbc,
the gap reads 2.773 ns at tt (2.596 to 2.796 ns under three samples),
3.123 ns at ss_cold and 2.512 ns at ff_hot, least 2.461 ns at ff_hot under
sample 1, against 3.234, 3.559 and 3.022 ns with the old drivers. The running
supply current at tt, code 3, is 1.904 uA, of which the phase drivers draw
1.078 uA (1.778 uA before), the delay chain 0.490 uA, the NANDs 0.201 uA and
the clock buffer 0.134 uA. The static current at ff_hot is 0.0138 uA in the
worst state, clock high at code 0, against the 0.5 uA line.

The previous round found a gap of -0.36 to -0.43 ns with final drivers of
1.5 and 3.0 um on the strip layout, where PH1B coupled into PH2B along the
channel. On the tiles the extracted gap with 1.0 um final drivers is 6.651 ns
at ff_hot (Section 5).

3 Wiring-loss decomposition
===========================

The table below gives every class of the wiring study at tt, 20 uA and code
3, the calibrated code at tt, from ``make study-wiring JOBS=7 WIRING_CODE=3``
on the sources of commit d60afbc, 2026-12-23. The extraction holds 2,556
capacitors and 9,550 fF of wiring.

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
     - 66.580
     - 4.944
     - 61.13
     - 1.4929
   * - every wiring capacitance (all)
     - 2,556
     - 9,550
     - 60.802
     - 1.921
     - 75.17
     - 1.5010
   * - on the phase and logic nets (logic)
     - 1,917
     - 985
     - 66.291
     - 1.930
     - 69.14
     - 1.4951
   * - on the bottom and trim plates (plates)
     - 1,121
     - 7,781
     - 61.497
     - 4.903
     - 65.36
     - 1.4943
   * - on the trim plates alone (trim)
     - 825
     - 5,288
     - 63.784
     - 4.949
     - 63.72
     - 1.5032
   * - bottom plates to VSS alone (bottom_vss)
     - 16
     - 556
     - 64.910
     - 4.939
     - 62.42
     - 1.4930
   * - bottom plate to its own top plate (bottom_top)
     - 16
     - 1,833
     - 66.552
     - 4.945
     - 60.73
     - 1.4829

The class none reads 66.580 uA, 4.944 uA and 61.13 percent, and the trim
bench of the signoff run of Section 5 read 66.531 uA, 4.950 uA and 61.16
percent at the same corner and code, a second simulation of the study's
point. The class all reads IDD 1.921 uA against 1.924 uA of the schematic
trim bench at tt, code 3.

4 Budget lines
==============

The table below sets the study against the lines of the meksc architecture,
Section 3.4, "Item after extraction". The shield line is estimated from the
class bottom_vss, whose 56 main units lower IIN by 1.670 uA, 29.8 nA a
unit, scaled to the 176 units that swing. The plate wiring is the rest of the
class plates.

.. list-table::
   :header-rows: 1
   :widths: 44 16 20 20

   * - Item after extraction, tt, 20 uA
     - SKY130 budget
     - Strip layout
     - Branch tiles
   * - IIN above 3 IOUT, shield under the units
     - 5.1 uA
     - not separated
     - about 5.25 uA
   * - IIN above 3 IOUT, plate wiring
     - 1.0 uA
     - 9.58 uA with the shield
     - about 0.5 uA (5.08 uA with the shield)
   * - IDD above the schematic, phase and logic wiring
     - 1.0 uA
     - 5.41 uA
     - 3.01 uA
   * - IDD with the clock stopped, ff_hot, schematic
     - 0.5 uA
     - 0.0072 uA
     - 0.0138 uA
   * - Efficiency at tt
     - 66 percent
     - 52.06 percent
     - 61.16 percent
   * - Efficiency at ff_hot
     - 62 percent
     - 50.41 percent
     - 60.80 percent

The shield lies 0.15 uA over its line, which the plan sets as a floor for
about 10 fF a unit, and the plate wiring is inside its line. The logic
wiring misses its line by 2.0 uA, and it holds the efficiency 5 points under
the plan's 66 percent at tt. At ff_hot, code 5, with the 1.5/3.0 um drivers
of Section 2, the same class cost 3.65 uA (Section 8). The efficiency row of 60 percent is met at every corner.

5 Figures at the CI corners
===========================

The table below gives the extracted converter at the calibrated code, from
``taskset -c 0-5 signoff run signoff/tree_pump_sky130_ci.toml`` in the
project folder at commit d60afbc, 2026-12-23. That run ended in SIGNOFF FAIL
only because three pending rows no longer failed, and they are removed. The
CI run of commit eae8ccc (doc/runtime.md, Section 14) read every figure of
the spec rows and the fault entries the same.
vdevice_max is the trim bench's unloaded point, then the start-up bench.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - code
     - 3
     - 2
     - 5
   * - vout_nl (V)
     - 1.7702
     - 1.7684
     - 1.7662
   * - vout_20u (V)
     - 1.4931
     - 1.4883
     - 1.5127
   * - eta_20u_pct
     - 61.16
     - 61.28
     - 60.80
   * - IIN (uA)
     - 66.53
     - 66.52
     - 66.88
   * - IDD (uA)
     - 4.950
     - 4.815
     - 5.352
   * - rout_kohm, code 15
     - 7.128
     - 7.423
     - 7.596
   * - gap_ns
     - 7.659
     - 8.633
     - 6.651
   * - vdevice_max (V)
     - 1.929, 1.899
     - 1.897, 1.933
     - 1.901, 1.901

Under three mismatch samples at tt the gap reads 7.010 to 7.733 ns and the
trimmed output 1.4930 to 1.4931 V. The unloaded output, the trimmed output,
the start from empty (1.7327 V least, at ff_hot), the area and the stretch
rows of ripple (13.60 mV) and start-up time (6.92 us) are met. The stretch
rows of efficiency (70 percent) and of the output resistance at the
calibrated code (14.005 kOhm at ss_cold against 12 kOhm) miss, as before.
The worst device is the PH2 final PMOS, gate to drain 1.929 V at tt, as
PH2 dips below VSS when branch A's C2 plate falls.

The schematic trim bench, ``signoff sim signoff/tree_pump_sky130_ci.toml trim
--schematic --corner tt,ss_cold,ff_hot --samples 0 -j 3`` at commit d60afbc,
reads codes 3, 2 and 4, 75.22, 75.68 and 73.68 percent, and IDD 1.924, 1.812
and 2.197 uA. Extraction costs 14.1, 14.4 and 12.9 points, where the strip
layout cost 20.7, 21.3 and 20.7.

6 Crossings
===========

``taskset -c 6,7 make study-crossings JOBS=2`` at commit d60afbc ran the load
and trim benches at the two crossings of the meksc architecture, Section
3.1, on the extracted netlists. The table below gives them.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - ss_cold_low (ss, -40 C, passives low)
     - ff_hot_high (ff, 125 C, passives high)
   * - rout_kohm, code 15
     - 8.615
     - 6.370
   * - code, vout_20u (V)
     - 5, 1.5067
     - 2, 1.4938
   * - eta_20u_pct
     - 61.85
     - 60.11
   * - vdevice_max (V)
     - 1.897
     - 1.901

Both crossings meet the output resistance of 12 kOhm, the trimmed window,
the efficiency and the rating, so their pending rows are removed.

7 Faults
========

The same signoff run ran the fixed list of nine faults, and seven were
caught. The table below gives the figures of the entries on the rows of this
round.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Fault and figure
     - tt
     - ss_cold
     - ff_hot
   * - flying_cap_halved, output_resistance (kOhm)
     - 12.81
     - 12.35
     - 14.29
   * - switches_minimum, output_resistance
     - not settled
     - not settled
     - not settled
   * - flying_cap_halved_trimmed, code and vout_20u (V)
     - 12, 1.4949
     - 11, 1.5071
     - 15, 1.5027
   * - flying_cap_halved_efficiency, efficiency (percent)
     - 62.58
     - 63.21
     - 61.30
   * - delay_chain_removed, nonoverlap_gap (ns)
     - -0.148
     - -0.052
     - -0.233

flying_cap_halved is caught on output_resistance at every corner. With
switches_minimum the load bench's VOUT does not settle at 10 uA within eight
blocks, near 1.31 V, so the row prints no value and fails. The halved pump
trims into the window and reads a higher efficiency than the whole one,
because the halved units carry half the met3 over the shield, so
flying_cap_halved_trimmed and flying_cap_halved_efficiency stay listed
misses with these figures. delay_chain_removed is caught on the gap. Its
listed miss on efficiency was run again on a patched copy of commit d60afbc
with the schematic trim bench, which reads 77.06, 77.43 and 75.69 percent,
above the design, with the device voltage check failing at tt (2.063 V) and
ss_cold (1.982 V).

8 What was tried on the logic wiring
====================================

The class logic is over its line, and the floorplan was redrawn four times
before the drivers changed. Each attempt was extracted and run with the
wiring study, at tt and code 4 unless named.

1. First tile floorplan, with the middle row in netlist order and every
   crossing at the middle of the tiles: 58.09 percent with IDD 6.825 uA. The
   nets ``first`` and ``second`` of the phase generator ran 100 um.
2. Gates of the middle row placed by least net span, crossings of the phases
   beside their drivers: 58.42 percent, 6.639 uA. The phases then ran 100 um
   along the plate tracks of the tiles.
3. The phases drawn to the end of the generator that faces the tiles'
   power groups (commit 8b939ac): 60.09 percent, 5.888 uA.
4. Lanes of the middle channel 0.6 um apart in place of 0.3 um: 60.02
   percent, 5.922 uA, so lane coupling is not the cost.
5. Delay-node lanes next to the device row and the static lanes above VDD,
   at ff_hot, code 5, with 1.5/3.0 um drivers: 6.376 uA against 6.313 uA.
   The delay nodes lost 22 fF and the phases gained 15 fF.
6. Narrow met3 bridges between units of a group in place of whole joins:
   59.91 percent against 60.09, since the joins add bottom-to-top
   capacitance to the flying capacitors.

Attempts 4 to 6 were not kept. At ff_hot, code 5, with 1.5/3.0 um drivers,
removing the 93 fF of the delay-stage nodes lowered IDD by 1.17 uA and
removing the 89 fF of the phases by 1.40 uA, more than C V f, because the
slower edges also cost crossover current. The rest of the logic wiring is
the met2 pin columns and the device straps, which every channel pin has, so
the 1.0 uA line needs local wiring between neighbouring gates in place of
the channel.

9 Open cases
============

- The logic wiring line of 1.0 uA misses at 3.01 uA, Section 4.
- The shield line reads about 5.25 uA against 5.1 uA.
- The supplies are 1.2 um channel tracks, not wider straps, and 2,727 of the
  4,786 extracted resistors are on VSS and VDD.
- The stretch rows efficiency_stretch and output_resistance_calibrated miss.
- flying_cap_halved_trimmed, flying_cap_halved_efficiency and the efficiency
  part of delay_chain_removed stay listed misses.
- The schematic gap at tt is 2.77 ns, under the 3 ns that the chain was sized
  for with the old drivers, and its least is 2.46 ns at ff_hot.
