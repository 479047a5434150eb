The delay line's cells
======================

The delay line is built from generators in ``src/line`` that take their sizes from one parameter struct, ``Line``. Its defaults are the chosen candidate of the topology study, and ``tests/line_parameters.rs`` holds every field to ``study/line.toml``. This page covers the coarse section's two trombone bits, trombone_bit_11 and trombone_bit_22. Each is signed off on its own by ``signoff run signoff/ttd.toml``, before the line exists, so that a fault in a bit is found at the bit.

Trombone bits
-------------

A bit passes the signal from IN to OUT through one of two arms. With B low the through arm carries it, one junction-size spiral between two series switches. With B high the delay arm carries it, an end half section, the arm's cells and another end half section, each a spiral, with a cap_cmim fill at every node between them. IN and OUT are the bit's junction nodes. Each carries the A side of two series switches and an rppd shunt to VSS, which keeps the junction's image impedance real. Each end of each arm has an arm shunt switch to VSS, on while its arm is unused, so the unused arm is held at ground at both ends. One gate driver turns B into the two gate levels.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - IN
     - analog
     - TopMetal2, left edge
     - junction node at the bit's input, 0 V DC
   * - OUT
     - analog
     - TopMetal2, right edge
     - junction node at the bit's output, 0 V DC
   * - B
     - input
     - Metal2, bottom edge
     - arm select, high for the delay arm
   * - VDD
     - supply
     - Metal2, bottom edge
     - 1.2 V supply of the gate driver
   * - VSS
     - ground
     - Metal2, bottom edge
     - ground, substrate, switch rings and spiral shields

.. list-table:: Contents of each bit
   :header-rows: 1

   * - Part
     - trombone_bit_11
     - trombone_bit_22
   * - series switches
     - four switch_w100
     - four switch_w100
   * - arm shunt switches
     - four switch_w25
     - four switch_w25
   * - through arm
     - one spiral_junction
     - one spiral_junction
   * - delay arm
     - spiral_delay_end_11, spiral_delay_cell_11, spiral_delay_end_11
     - spiral_delay_end_22, three spiral_delay_cell_22, spiral_delay_end_22
   * - delay-arm fills
     - two cap_cmim of 40.9 fF
     - cap_cmim of 51.0, 57.9, 57.9 and 51.0 fF
   * - junction shunts
     - rppd 2 um wide, 273.5 ohm at tt, drawn for 300 ohm at slow_hot
     - the same
   * - gate driver
     - gate_driver, Y on the delay arm's series switches and the through arm's shunts, YB on the others
     - the same

The schematic instantiates the signed-off cells by name, and each junction shunt and fill as the kit's rppd and cap_cmim device. It holds no ideal element.

Floorplan
~~~~~~~~~

The through arm lies at the bottom, its spiral turned so that its leads face up. The delay arm is folded into a U above it. In trombone_bit_11 the end spiral on the left faces right into the channel, the cell spiral closes the U over the channel with its leads facing down, and the end spiral on the right faces left. In trombone_bit_22 the end spirals stand in the same places, and the three cell spirals alternate across a track over the channel, as the study's floorplan has them: the second and fourth face down at the corners of the U and the middle one faces up between them, over the switches. Each route runs on 8 um of TopMetal2 from a spiral's lead side at a right angle for 20 um before it turns. The two series switches of each junction stand one above the other under the column, their A landings on a junction bar and their B landings on the arm's route, and each arm shunt switch lands on its arm's route beside them. The gate levels run on Metal2 from every CTRL down to two Metal3 buses at the bottom, beside the gate driver and the B, VDD and VSS pins.

The generator turns each spiral only in the orientations in which the kit's KLayout LVS deck reads LA as the device's first terminal. A probe of the deck, run outside CI on spiral_junction in all eight orientations, showed that a quarter turn anticlockwise, a mirror about the x axis and a mirror about the line y = x exchange LA and LB, so the left column is mirrored about the line y = -x instead of turned.

``python -m suwline.floorplan CELL`` reads the drawn GDS and the route file and prints the least trace clearance between two spirals and the shortest right-angle leg out of a lead side. ``tests/python/test_floorplan.py`` holds both bits to the plan's 30 um and 20 um, with cases just past each limit.

.. list-table:: Floorplan figures of the built bits
   :header-rows: 1

   * - Figure
     - trombone_bit_11
     - trombone_bit_22
   * - outline
     - 410.6 by 410.9 um
     - 411.2 by 447.6 um
   * - least trace clearance between spirals
     - 62.2 um
     - 30.3 um
   * - shortest leg out of a lead side
     - 20.0 um
     - 20.0 um

Own extraction
--------------

Magic cannot extract the kit's inductor2, so ``make`` extracts each bit with ``python/suwline/extraction.py``. The generator writes ``build/routes/CELL.toml`` beside the views, with every route's centre line and every placed switch's outline and pin points. The extraction copies the layout, cuts each spiral at its midpoint and each route longer than 20 um near its midpoint, deletes each switch's layers up to Metal3 inside its outline, and labels both sides of every cut and every switch pin. Magic extracts the copy's wiring capacitance. The extraction then puts each spiral's model between its cut ends with ext=1, each route's resistance between its cut ends, and each switch as the signed-off cell's own rc netlist from ``signoff extract``, included in the bit's netlist. Every resistor carries its metal's temperature coefficients from the kit's process specification, and the one gate-net resistor of each switch carries the silicided poly's.

It writes each bit in two forms.

.. list-table:: Forms of the extracted netlist
   :header-rows: 1

   * - File
     - Holds
     - Used by
   * - build/extracted/CELL.spice
     - each route's inductance added to the model of a spiral on one of its nets, no coupling
     - signoff's lvs, pex and every bench that reads signoff's netlist
   * - build/extracted/CELL.coupled.spice
     - half of each spiral's inductance and each route's inductance as inductors in series, and a K line for every pair of spirals and routes within two pitches
     - ``benches/bit_coupled.py``

A pitch is the largest spiral's outer side plus the 30 um clearance, 122.7 um in both bits. trombone_bit_11 carries 120 coupled pairs and trombone_bit_22 231. The largest coupling factor is 0.199, between the two halves of a link that meet end to end. ``tests/python/test_extraction_line.py`` holds the closed-form mutual inductance of two spirals and a route to a split-filament integration within 2 %, and covers a spiral without a cut, a spiral size missing from the schematic, a route of 20 um or less, a switch pin on no metal, a missing switch netlist and a strap over a switch.

Two limits of the tools shaped the extraction. signoff's pex refuses a netlist that holds an inductor or a K line, so the form that signoff judges couples nothing and leaves out the inductance of the four routes that meet no spiral (IN, OUT and the two junction bars, 182 pH in trombone_bit_22). The pending row ``ttd:pex:coupling`` carries this, and the bit benches run on the coupled form as well. Magic's resistance extraction stopped with a segmentation fault in extresist on the bits' cut copies, after it took the net of a route's cut side, and without ``port makeall`` its resistors record no layer, so no temperature coefficient could be given to them. The wiring outside the switches therefore carries the routes' own resistance only, and each switch's wiring resistance comes from the signed-off cell's netlist, which signoff extracts without trouble.

Hot resistance
~~~~~~~~~~~~~~

``benches/hot_resistance.py`` drives 0.1 mA from IN to OUT at the corner's temperature in both states and compares the extracted bit's resistance with a hand sum of its parts: the on resistance of switch_w100 from its own rc netlist with its resistors warmed by the bench itself, the spirals' DC resistance from their schematic with the aluminium coefficient, the routes' sheet resistance times their squares with TopMetal2's coefficient, and the rppd junction shunts beside the path. The rows bit_11_hot_resistance and bit_22_hot_resistance hold the two within 0.3 %, half the smallest planted defect that the bench reads. Run de73c2b below gave these figures.

.. list-table:: DC resistance from IN to OUT, simulated and summed by hand, ohm
   :header-rows: 1

   * - Corner
     - trombone_bit_11, B low
     - trombone_bit_11, B high
     - trombone_bit_22, B low
     - trombone_bit_22, B high
     - worst error
   * - tt, 27 C
     - 15.239 / 15.233
     - 16.672 / 16.663
     - 15.240 / 15.233
     - 18.329 / 18.320
     - 0.051 %
   * - slow_hot, 125 C
     - 21.855 / 21.839
     - 23.723 / 23.703
     - 21.856 / 21.840
     - 25.869 / 25.847
     - 0.084 %
   * - fast_cold, -40 C
     - 12.221 / 12.217
     - 13.325 / 13.319
     - 12.222 / 12.218
     - 14.608 / 14.603
     - 0.041 %

A route or a switch without its coefficients reads 1.2 to 3.5 % at slow_hot and fast_cold, and a doubled 73 um through-arm route 0.6 %, in runs of the bench on edited netlists made outside CI. A missing coefficient does not show at tt, which is at 27 C.

Bench and rows
--------------

The bit bench (doc/benches.rst, The bit bench) measures a bit between two ideal half lead sections of 243.8 pH in both states from 1 to 13 GHz. The specification's rows hold the whole line, so each bit holds a share of them, set from the plan's budgets and not from a run.

.. list-table:: The bits' rows in signoff/ttd.toml
   :header-rows: 1

   * - Figure
     - trombone_bit_11
     - trombone_bit_22
     - Reason
   * - step at 6 GHz, tt only
     - 10.5 to 11.5 ps
     - 21.5 to 22.5 ps
     - the code table's step within 0.5 ps, the calibration table's step
   * - worst S11 and S22, 2 to 12 GHz
     - at most -21.7 dB
     - at most -21.7 dB
     - a third of the reflection budget less the fine section's share, a reflection of 0.082 at 2 GHz
   * - S21 change between the states at 10 GHz
     - at most 0.48 dB
     - at most 0.96 dB
     - the 3 dB spread row shared by the delay each part adds, 11, 22 and 22 ps of bits and 14 ps of fine range
   * - group-delay spread, 2 to 12 GHz
     - at most 2.2 ps
     - at most 2.2 ps
     - 15 % of the least range of 55 ps, less the fine cells' 1.6 ps, a third to each bit

Every row is judged on signoff's netlist (benches bit_11 and bit_22) and on the coupled extraction (benches bit_11_coupled and bit_22_coupled). ``benches/bit_coupled.py`` runs the same deck under signoff's header on the coupled form, after it holds signoff's copy of the bit's netlist to the extraction beside the coupled form, so that the coupled figures are those of the netlist that signoff judges.

Figures
~~~~~~~

``signoff run signoff/ttd.toml`` on commit de73c2b gave the figures below and ended SIGNOFF OPEN: drc, lvs, pex, lef, rebuilt, lock and faults passed for both bits, and the spec check is open on the rows that the pending list names. ``signoff run signoff/primitives.toml`` on b1a3509, whose primitives are the same, ended SIGNOFF PASS.

.. list-table:: trombone_bit_11 on signoff's netlist / on the coupled extraction
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - step at 6 GHz, ps
     - 10.98 / 11.00
     - 11.26 / 11.36
     - 10.71 / 10.66
   * - worst S11, dB
     - -21.81 / -21.24
     - -20.12 / -20.18
     - -22.83 / -20.53
   * - worst S22, dB
     - -23.20 / -21.56
     - -20.65 / -20.69
     - -23.07 / -20.74
   * - insertion loss at 10 GHz, dB
     - 3.48 / 3.43
     - 4.00 / 3.93
     - 3.34 / 3.30
   * - S21 change at 10 GHz, dB
     - 0.244 / 0.212
     - 0.254 / 0.250
     - 0.249 / 0.202
   * - group-delay spread, ps
     - 2.82 / 2.25
     - 3.15 / 2.42
     - 2.57 / 2.09

.. list-table:: trombone_bit_22 on signoff's netlist / on the coupled extraction
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - step at 6 GHz, ps
     - 22.00 / 21.74
     - 22.68 / 22.42
     - 21.25 / 20.93
   * - worst S11, dB
     - -18.11 / -19.00
     - -18.50 / -20.08
     - -17.57 / -18.02
   * - worst S22, dB
     - -18.72 / -19.67
     - -19.21 / -20.59
     - -18.13 / -18.64
   * - insertion loss at 10 GHz, dB
     - 3.71 / 3.67
     - 4.32 / 4.31
     - 3.50 / 3.43
   * - S21 change at 10 GHz, dB
     - 0.479 / 0.465
     - 0.601 / 0.664
     - 0.412 / 0.342
   * - group-delay spread, ps
     - 2.86 / 2.96
     - 3.03 / 2.96
     - 2.78 / 3.10

Both steps lie within 0.5 ps of the code table at tt, on both forms. The S21 change rows are met with margin. The match and spread rows are not met, and stay on the pending list with these figures.

Trimming the delay arms
~~~~~~~~~~~~~~~~~~~~~~~

The study trimmed each arm's node capacitance to its step at tt with routes of 32 to 41 um at each spiral end. The drawn routes are longer, so with the study's fills the steps came out long, and each arm's fills were scaled alike until the step at tt lay on the code table. ``study/line.toml`` records the drawn fills as ``[[chosen.drawn_fill]]`` and keeps the study's own ``[[chosen.fill]]``, which the study holds to its computed sizes. The attempts on trombone_bit_22 are recorded below, each on signoff's netlist with every switch stitched in; the figures of the last are those of run de73c2b.

.. list-table:: Attempts on trombone_bit_22, signoff's netlist
   :header-rows: 1

   * - Attempt
     - Fills, share of the study's
     - Step at tt
     - Worst S11
     - Worst spread
   * - columns of stacked spirals, the study's fills
     - 1.00, 64.6 and 73.3 fF
     - 24.96 ps
     - -17.90 dB at fast_cold
     - 3.41 ps at slow_hot
   * - the same floorplan, fills trimmed to the step (commit b1a3509)
     - 0.61, 39.4 and 44.7 fF
     - 21.96 ps
     - -15.47 dB at fast_cold
     - 2.87 ps at slow_hot
   * - cell spirals alternating across a top track, each link split at its middle
     - 0.76, 49.1 and 55.7 fF
     - 21.98 ps
     - -16.99 dB at fast_cold
     - 2.97 ps at slow_hot
   * - the same, the middle spiral lowered to the shunt switches and the corner links split at the corner spiral's leg (commit de73c2b)
     - 0.79, 51.0 and 57.9 fF
     - 22.00 ps
     - -17.57 dB at fast_cold
     - 3.03 ps at slow_hot

The first attempt's trim restored the step but raised the arm's impedance, because the routes' inductance stayed: delay_entry and delay_exit run 89 um, each column link 137 um and each link over the channel 99 um, about 180 pH more than the study's arm carries. Alternating the cell spirals across a track, as the study's floorplan does, brought the links to 81 and 77 um and the arm's route inductance from 331 to 232 pH, which let the fills rise again. trombone_bit_11 keeps its columns: splitting its top links at the corner leg raised its step to 11.19 ps at the same fills and lowered its S11 at slow_hot from -20.12 to -19.98 dB, so that change was not kept.

Runs of edited netlists outside CI point at the junctions for the rest. With B low, which leaves the delay arm aside, S11 at slow_hot reads -19.9 dB in trombone_bit_22 and -20.1 dB in trombone_bit_11 on signoff's netlist, past the row on its own. Taking the through arm's routes down to the study's inductance made it worse (-18.5 dB), and adding inductance to them, up to 120 pH, made it better (-22.1 dB) while the B-low spread rose to 2.57 ps, so the junction nodes carry more capacitance than their sections were sized for. With B low, trombone_bit_22 spreads by 2.21 ps from 2 to 12 GHz at tt on run b1a3509's netlist, against the plan's 0.6 ps for each of its two junctions. The levers, in order, are junction sections re-derived for the drawn landings and routes, which are cells of their own with their own rows, a bridged T-coil at each junction, which the plan names for the junctions' dispersion, and shorter entry and exit routes, which need the junction's switches out from under the end spirals.

Faults
------

Two faults are planted by ``signoff run signoff/ttd.toml``, each a patch of ``src/line/bit.rs`` rebuilt with ``make bits``. Each draws a metal strap in the layout and joins the same two nets in the schematic, because signoff simulates a row only on an extraction that matches the schematic.

.. list-table:: Faults of the bits, from run de73c2b
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - the delay arm's entry switch of trombone_bit_22 shorted, a TopMetal2 strap from its A landing to its B landing
     - tests/faults/shorted_delay_entry.patch
     - bit_22_loss_change, 6.03 to 7.24 dB against at most 0.96 dB
   * - the delay arm's entry shunt switch of trombone_bit_11 shorted, its A landing taken down to Metal1 and strapped to the VSS strap beside it
     - tests/faults/shorted_arm_shunt.patch
     - bit_11_loss_change, 55.7 to 66.9 dB against at most 0.48 dB

The line's own fault will short a switch of bit 2 alone, and bits 2 and 3 are instances of one cell, so that fault will give bit 2 a renamed copy of the bit. ``tests/python/test_bit_faults.py`` applies each patch to a copy of the generator, draws and extracts the bit, and counts the stitched switches whose A and B lie on one net. The delay-entry strap shorts exactly one series switch, XSDA, and the arm-shunt strap shorts no series switch and one arm shunt switch, XGDA. The count is ``python -m suwline.switches --cell switch_w100 NETLIST``.

Open rows
---------

.. list-table:: The bits' rows that are not met, from run de73c2b
   :header-rows: 1

   * - Row
     - signoff's netlist
     - coupled extraction
     - Limit
   * - bit_11 S11, S22
     - -20.12, -20.65 dB at slow_hot
     - -20.18, -20.69 dB at slow_hot
     - -21.7 dB
   * - bit_11 group-delay spread
     - 3.15 ps at slow_hot
     - 2.42 ps at slow_hot
     - 2.2 ps
   * - bit_22 S11, S22
     - -17.57, -18.13 dB at fast_cold
     - -18.02, -18.64 dB at fast_cold
     - -21.7 dB
   * - bit_22 group-delay spread
     - 3.03 ps at slow_hot
     - 3.10 ps at fast_cold
     - 2.2 ps

The attempts above are recorded against these rows. None is called out of reach, because the junction sections, the lever that the B-low runs point at, have not been tried.

CI time
-------

``.ci/run`` prints the time of each step. A clean clone of 34aea66 on two cores, with an empty HOME, took the times below. That release holds every primitive with its pair, the line's nine spiral sizes and two switch sizes, the two trombone bits with their own extraction, six planted faults of the primitives and two of the bits. The Python tests are 955, with one listed strict xfail.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - Install
     - 1 s
   * - Python environment (``make venv``)
     - 20 s
   * - Build (``make``), with the extraction of eleven spiral cells, the two switch sizes and the two bits
     - 38 s
   * - Tests (``make test``)
     - 197 s
   * - Sign-off of the primitives and of the bits (``make signoff``)
     - 181 s
   * - Total
     - 437 s

The plan's CI budget gives 20 CPU-minutes to the bits, the fine cell and the fine section together. The bits' checks, benches and two faults took under two minutes of the sign-off step in this run, by the times that each check printed.
