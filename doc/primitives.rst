Primitives
==========

The primitives are the cells that the delay line is drawn from. Each one is a typed generator in ``src/primitives`` that writes a SPICE subcircuit, a GDS structure and a LEF macro from one parameter set, and each is signed off alone and in a tiled pair by ``signoff run signoff/primitives.toml``. This page covers the switch and its pair, the only primitives built so far.

Switch
------

The switch connects A to B when CTRL is at VDD and isolates them when CTRL is at 0 V. It is an sg13_lv_nmos device of minimum length, drawn in fingers, whose gate is fed from CTRL through an rppd resistor. The resistor keeps the gate floating at RF, so that the gate follows the signal and the channel stays evenly on or off. The body and a p+ substrate ring around the cell sit at VSS. In the delay line, A and B sit at 0 V DC, which gives the on switch its full gate overdrive.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - A
     - analog
     - Metal3
     - RF terminal, the bus above the fingers
   * - B
     - analog
     - Metal3
     - RF terminal, the bus below the fingers
   * - CTRL
     - input
     - Metal1
     - gate control at the far end of the gate resistor, VDD turns the switch on
   * - VSS
     - ground
     - Metal1
     - body and substrate ring

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Drawable range
   * - ``width_nm``, total gate width
     - 150000
     - 10000 to 400000, split evenly into fingers of 1000 to 10000 nm on the 5 nm grid
   * - ``fingers``
     - 30
     - 2 to 64
   * - ``gate_ohm``, gate resistance at 260 ohm per square
     - 12000
     - 10000 to 50000

A parameter outside its range is refused with an error that names it, and the ``suwline`` command then writes no file.

Layout
~~~~~~

Each source and drain strip carries one column of contacts under a Metal1 strip of contact width. The strips alternate between A and B. The A strips run up past the gate ends into the A bus and the B strips run down past the gate bus into the B bus, so no metal of one net runs beside the other's outside the fingers. Each bus is a Metal3 pin over a Metal2 plate of the same outline, 2 um wide, joined by a full Via2 array, and each strip meets its plate through two columns of Via1. The buses are sized to add about 0.03 ohm each at 27 C when fed at their centre, under 1 % of the on resistance. The cell's SPICE description states the figure for the drawn length.

A first layout stacked Metal2 over every Metal1 strip and reached each bus through one column of Via2 per strip. It gave the same on resistance, 4.85 ohm extracted at tt, but tripled the off coupling from A to B, from 28 fF in the schematic to 80 fF. Metal1 alone brings the extracted coupling to 49 fF. More and shorter fingers do not help: the kit's model gives a higher on resistance per width for narrower fingers (6.52 ohm at slow_hot for 60 fingers against 6.18 ohm for 30 in the schematic).

The gate bus joins the fingers below the active area and is contacted once, at its left end. The rppd resistor lies below the B bus, 0.5 um wide, with its gate end under the gate contact and its CTRL end at the right. It is 12.0 kohm at the typical sheet resistance and 10.8 kohm at res_bcs, both at 27 C. The p+ ring clears every inner shape by 0.4 um, which holds the Activ, pSD and EXTBlock spacings to the switch and the resistor.

Figures
~~~~~~~

The switch bench ``benches/switch.sp`` measures the two-port admittances at 6 GHz with A and B held at 0 V DC. Its post-script ``benches/switch_post.py`` prints the figures below.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``ron_ohm``
     - Re(-1/Y21) with CTRL at VDD, the series resistance from A to B
   * - ``ca_ff``, ``cb_ff``
     - Im(Y11 + Y12)/w and Im(Y22 + Y21)/w with CTRL at 0 V, each side to VSS
   * - ``cab_ff``
     - -Im(Y21)/w with CTRL at 0 V, A to B
   * - ``gate_kohm``
     - Re(1/Y) seen from CTRL at 100 MHz with CTRL at VDD, the series gate resistance

The gate resistance is read at 100 MHz because the rppd's own capacitance to the substrate shunts it at 6 GHz, where the same resistor reads 9.5 kohm at tt.

The table gives the figures of the extracted switch from ``signoff run signoff/primitives.toml``, read from ``build/signoff/primitives/spec/values.csv``. signoff extracts the layout with Magic, with resistance and capacitance, and simulates that netlist at each corner.

.. list-table:: Extracted switch, W = 150 um in 30 fingers
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row
   * - On resistance
     - 4.87 ohm
     - 6.91 ohm
     - 4.07 ohm
     - at most 7.5 ohm
   * - A to VSS, off
     - 46.9 fF
     - 52.8 fF
     - 42.9 fF
     - at most 58 fF
   * - B to VSS, off
     - 43.7 fF
     - 49.2 fF
     - 40.0 fF
     - at most 58 fF
   * - A to B, off
     - 49.0 fF
     - 47.9 fF
     - 50.1 fF
     - at most 55 fF
   * - Gate resistance
     - 11.8 kohm
     - 13.2 kohm
     - 10.5 kohm
     - at least 10 kohm

The schematic of the same cell, from ``signoff sim signoff/primitives.toml switch --corner CORNER --schematic``, gives the device alone.

.. list-table:: Schematic switch, same bench
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - On resistance
     - 4.14 ohm
     - 6.18 ohm
     - 3.34 ohm
   * - A to VSS, off
     - 39.9 fF
     - 45.4 fF
     - 36.2 fF
   * - B to VSS, off
     - 41.7 fF
     - 47.6 fF
     - 37.8 fF
   * - A to B, off
     - 27.6 fF
     - 26.0 fF
     - 29.2 fF
   * - Gate resistance
     - 11.8 kohm
     - 13.2 kohm
     - 10.5 kohm

The layout adds about 0.7 ohm of contact, via and strip resistance and about 20 fF of coupling from A to B. The kit's extraction rules give each contact 17 ohm and each via 9 ohm.

These figures replace the plan's probe figures, which were 3.3, 5.0 and 2.6 ohm at W = 200 um and scale to 4.4, 6.7 and 3.5 ohm at W = 150 um. The extracted switch misses the scaled slow_hot figure by 0.25 ohm, and its capacitances exceed the plan's estimates of about 40 fF per side and 28 fF from A to B. The topology study must take the extracted figures above, not the plan's.

The rows other than the gate resistance are the switch's datasheet maxima, set with a margin above the worst corner of this run, so that a change that makes the cell worse fails sign-off. signoff simulates the extracted wiring at its 27 C resistance at every corner. Scaling every wiring resistor by 1.4, the plan's factor for the metals at 125 C, raises the slow_hot on resistance from 6.91 to 7.21 ohm, still below the row (doc/design_review.rst gives the run).

The bench's method is tested in ``tests/python/test_switch_bench.py`` on ideal networks of known values: a 4.4 ohm resistor, a pi network of unequal capacitors and its mirror image, gate resistors of 5, 12 and 15 kohm, and a pair whose halves differ. Each figure comes out within 1 % of its value. Missing, empty, truncated and garbled data files make the post-script fail.

The gate resistance agrees with the generator's hand formula within 2 %: 11.78 kohm measured at tt against 12.00 kohm computed.

signoff also plants ``tests/faults/halved_gate_resistor.patch`` in a copy of the project. The patch draws the gate resistor for half its resistance, and the gate resistance row catches it with 5.3 kohm at fast_cold.

Crossings
~~~~~~~~~

The switch bench was also run once at the crossings that the specification's ranges allow, outside CI, on the extracted switch. Each command is ``signoff sim signoff/primitives.toml switch`` with the options in the first column.

.. list-table:: Extracted switch at the crossings
   :header-rows: 1

   * - Options
     - Process, resistors, supply, temperature
     - On resistance
     - A to B, off
     - Gate resistance
   * - ``--corner slow_hot --at temp=-40``
     - ss, wcs, 1.08 V, -40 C
     - 5.49 ohm
     - 48.7 fF
     - 12.8 kohm
   * - ``--corner fast_cold --at temp=125``
     - ff, bcs, 1.32 V, 125 C
     - 5.36 ohm
     - 49.2 fF
     - 10.8 kohm
   * - ``--corner fast_cold --at temp=125 --at vdd=1.08``
     - ff, bcs, 1.08 V, 125 C
     - 6.40 ohm
     - 49.2 fF
     - 10.8 kohm

Every row of the switch holds there. The resistor corner moves only the gate resistor, whose lowest figure, 10.5 kohm, comes with res_bcs at -40 C in fast_cold itself. Passives at the opposite extreme from the transistors were not run, because ``--at`` does not reach the resistor corner; for the switch they move only the gate resistor, which the corners above already bound.

Switch pair
-----------

The pair places two switches side by side so that they share one side of the substrate ring, which joins their VSS. Its ports are A1, B1 and CTRL1 of the left switch, A2, B2 and CTRL2 of the right one, and VSS. Its schematic instantiates the switch twice.

The pair's bench ``benches/switch_pair.sp`` measures both halves with the other half on and its ports at AC ground. In the same run, each half's figures agree with the single switch's within 0.01 %, and the pair is held to the same rows.

CI time
-------

``.ci/run`` prints the time of each step. A clean clone on two cores, with an empty HOME, took the times below, planted fault included.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - Install
     - 8 s
   * - Build (``make``)
     - 30 s
   * - Tests (``make test``)
     - 6 s
   * - Sign-off of the primitives
     - 17 s
   * - Total
     - 61 s

The plan's estimates of 4 minutes for install and build, 3 for the tests and 6 for the primitives' sign-off hold with room to spare for this release.
