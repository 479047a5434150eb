Primitives
==========

The primitives are the cells that the delay line is drawn from. Each one is a typed generator in ``src/primitives`` that writes a SPICE subcircuit, a GDS structure and a LEF macro from one parameter set, and each is signed off alone and in a tiled pair by ``signoff run signoff/primitives.toml``. This page covers the switch, the square spiral inductor, the grounded shield, the MOS capacitance array, the MIM capacitor array, the guard ring and the gate driver, each with its pair.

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

The rppd resistor
~~~~~~~~~~~~~~~~~

Every rppd resistor of the library is drawn by one function, ``Rppd::draw`` in ``src/primitives/rppd.rs``. The switch's gate resistor uses it now, and the trombone bits' junction shunts and the fine cell's feed will use it too. It draws the resistor along x as one GatPoly bar, a body between two heads, with these layers.

.. list-table::
   :header-rows: 1

   * - Layer
     - Where
     - Why
   * - GatPoly
     - the body and both heads
     - the poly itself
   * - PolyRes (128/0)
     - the body alone
     - the kit's LVS deck finds the resistor on it and measures its length and width there
   * - SalBlock
     - the body's length, 0.2 um past its sides
     - keeps the body unsalicided, and its ends set the body's length
   * - pSD and EXTBlock
     - the whole poly, 0.18 um past it
     - the p+ implant of rppd
   * - Cont
     - one contact in each head, 0.2 um from the SalBlock
     - the two terminals

The kit's KLayout LVS deck defines the body in its resistor derivations, under POLY and rppd, as PolyRes AND EXTBlock AND pSD AND SalBlock, without nSD, and takes the heads as the GatPoly that touches the body. Magic's GDS input rules for the kit take a body where PolyRes or GatPoly lies under EXTBlock, SalBlock and pSD, so signoff's own LVS of the switch passed without PolyRes. The kit's deck then read the switch as one device, ``M A CTRL B VSS sg13_lv_nmos W=150u``, with the resistor as a poly wire. signoff sends every cell that holds a spiral to that deck, so the trombone bits and the fine cell would have failed LVS, and a lab that runs the kit's LVS on its tile would have found the switch wrong. The body now lies on PolyRes, the layer on which the kit's own rppd cell draws its body, and stays on GatPoly as well. PolyRes covers the body alone, because the deck measures the resistor on it, and PolyRes over a head would lengthen it.

The deck was run once outside CI on the built switch and its pair, in the extraction mode that signoff uses for a spiral's cell, as in the command below, which writes the extracted netlist to TARGET. No comparison was run, and the extracted netlists were read against the schematics::

   klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs -rd input=build/gds/switch.gds \
       -rd topcell=switch -rd target_netlist=TARGET -rd report=REPORT -rd run_mode=flat -rd net_only=true

For the switch it extracted ``M A $2 B VSS sg13_lv_nmos L=0.13u W=150u`` and ``R $2 CTRL VSS rppd w=0.5u l=23.085u``, the schematic's two devices at the schematic's sizes with the gate on the inner net. The pair gave the same two devices for each half. The same command on the switch as it was drawn before, without PolyRes, extracted the transistor alone, with its gate on CTRL.

``tests/python/test_rppd_layers.py`` reads every built GDS and holds PolyRes equal to the resistor bodies, GatPoly AND SalBlock, in each cell: one body in the switch, two in its pair and none elsewhere. Copies of the switch and its pair without PolyRes, with PolyRes over the heads too, and with PolyRes dropped from one half of the pair each fail it, and a missing, empty or garbled GDS and a missing cell fail it as well.

The switch's drawn shapes did not move, and its SPICE and LEF views are unchanged. ``signoff run signoff/primitives.toml`` passed, and gave the switch and its pair the same figures as the run before the change to the last digit of ``spec/values.csv``, except three readings of side B of the pair, which moved by 0.0001 fF.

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

Before the corners count as closed, the switch bench was run once outside CI at each crossing that the specification's ranges allow, on the extracted switch. The first three rows move a locked corner's temperature and supply with ``--at``, as in ``signoff sim signoff/primitives.toml switch --corner slow_hot --at temp=-40``. ``--at`` does not reach the kit's resistor and capacitor corners, so the passives at the opposite extreme from the transistors come from ``study/crossings.toml``, as in ``signoff sim study/crossings.toml switch --corner slow_hot_bcs``. Each of its two corners takes one locked corner's transistors, supply and temperature with the other locked corner's resistor and capacitor corners. The first column gives each run's configuration and options.

.. list-table:: Extracted switch at the crossings
   :header-rows: 1

   * - Configuration and options
     - Process, passives, supply, temperature
     - On resistance
     - A to VSS, off
     - B to VSS, off
     - A to B, off
     - Gate resistance
   * - ``signoff/primitives.toml --corner slow_hot --at temp=-40``
     - ss, wcs, 1.08 V, -40 C
     - 5.49 ohm
     - 48.1 fF
     - 44.8 fF
     - 48.7 fF
     - 12.82 kohm
   * - ``signoff/primitives.toml --corner fast_cold --at temp=125 --at vdd=1.08``
     - ff, bcs, 1.08 V, 125 C
     - 6.40 ohm
     - 47.0 fF
     - 43.7 fF
     - 49.2 fF
     - 10.82 kohm
   * - ``signoff/primitives.toml --corner fast_cold --at temp=125``
     - ff, bcs, 1.32 V, 125 C
     - 5.36 ohm
     - 47.0 fF
     - 43.7 fF
     - 49.2 fF
     - 10.84 kohm
   * - ``study/crossings.toml --corner slow_hot_bcs``
     - ss, bcs, 1.08 V, 125 C
     - 6.91 ohm
     - 52.8 fF
     - 49.2 fF
     - 47.9 fF
     - 10.81 kohm
   * - ``study/crossings.toml --corner fast_cold_wcs``
     - ff, wcs, 1.32 V, -40 C
     - 4.07 ohm
     - 42.9 fF
     - 40.0 fF
     - 50.1 fF
     - 12.83 kohm
   * - Row
     -
     - at most 7.5 ohm
     - at most 58 fF
     - at most 58 fF
     - at most 55 fF
     - at least 10 kohm

Every row of the switch holds at every crossing. The closest figures come with ss transistors and res_bcs at 125 C. There the on resistance of 6.91 ohm is 7.8 % under its maximum, side A's 52.8 fF is 8.9 % under its maximum, and the gate resistance of 10.81 kohm is 8.1 % over its minimum. The coupling from A to B comes closest at fast_cold_wcs, where 50.1 fF is 9.0 % under its maximum. The passive corner moves only the gate resistor. At slow_hot_bcs the on resistance and the capacitances read slow_hot's within 0.01 %, and the gate resistance falls from 13.18 to 10.81 kohm. The lowest gate resistance of all, 10.53 kohm, still comes with res_bcs at -40 C in fast_cold itself.

Switch pair
-----------

The pair places two switches side by side so that they share one side of the substrate ring, which joins their VSS. Its ports are A1, B1 and CTRL1 of the left switch, A2, B2 and CTRL2 of the right one, and VSS. Its schematic instantiates the switch twice.

The pair's bench ``benches/switch_pair.sp`` measures both halves with the other half on and its ports at AC ground. In the same run, each half's figures agree with the single switch's within 0.01 %, and the pair is held to the same rows.

Crossings
~~~~~~~~~

The pair's bench was run with the switch's five commands, with ``switch_pair`` as the bench. At every crossing each half reads the switch's figures within 0.01 %, so the pair holds every row by the switch's margins. The table gives the worse half.

.. list-table:: Extracted switch pair at the crossings, the worse half
   :header-rows: 1

   * - Configuration and options
     - Process, passives, supply, temperature
     - On resistance
     - A to VSS, off
     - B to VSS, off
     - A to B, off
     - Gate resistance
   * - ``signoff/primitives.toml --corner slow_hot --at temp=-40``
     - ss, wcs, 1.08 V, -40 C
     - 5.49 ohm
     - 48.1 fF
     - 44.8 fF
     - 48.7 fF
     - 12.82 kohm
   * - ``signoff/primitives.toml --corner fast_cold --at temp=125 --at vdd=1.08``
     - ff, bcs, 1.08 V, 125 C
     - 6.40 ohm
     - 47.0 fF
     - 43.7 fF
     - 49.2 fF
     - 10.82 kohm
   * - ``signoff/primitives.toml --corner fast_cold --at temp=125``
     - ff, bcs, 1.32 V, 125 C
     - 5.36 ohm
     - 47.0 fF
     - 43.7 fF
     - 49.2 fF
     - 10.84 kohm
   * - ``study/crossings.toml --corner slow_hot_bcs``
     - ss, bcs, 1.08 V, 125 C
     - 6.91 ohm
     - 52.8 fF
     - 49.2 fF
     - 47.9 fF
     - 10.81 kohm
   * - ``study/crossings.toml --corner fast_cold_wcs``
     - ff, wcs, 1.32 V, -40 C
     - 4.07 ohm
     - 42.9 fF
     - 40.0 fF
     - 50.1 fF
     - 12.83 kohm
   * - Row
     -
     - at most 7.5 ohm
     - at most 58 fF
     - at most 58 fF
     - at most 55 fF
     - at least 10 kohm

Line switch sizes
-----------------

The line uses the switch at two widths, each a cell of its own with its own rows. Each bit has four series switches, switch_w100, and four arm shunt switches, switch_w25, which ground both ends of the unused arm. Both cells come from the switch generator with the line's 5 um fingers, ``Switch::of_width_um(100)`` and ``Switch::of_width_um(25)``, and keep the switch's ports, 12 kohm rppd gate resistor, buses and substrate ring.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Outline
   * - switch_w100
     - sg13_lv_nmos W = 100 um in 20 fingers of 5 um, L = 0.13 um
     - 25.765 by 13.02 um
   * - switch_w25
     - sg13_lv_nmos W = 25 um in 5 fingers of 5 um, L = 0.13 um
     - 25.765 by 13.02 um

Bench
~~~~~

``benches/switch_size.py --cell CELL`` is signoff's command for each size. It writes the switch bench's deck ``benches/switch.sp`` with the cell in place of each of its four switches, runs it under signoff's header and the cell's extracted netlist, and prints the switch bench's figures. The deck, the figures and the reader are the switch's, so the rows read the same quantities.

``tests/python/test_switch_size.py`` runs the command on the ideal stand-in of the switch bench's tests under each size's name, and reads its element values within 1 %. Stand-ins set 2 % past every row of each size read past it, and stand-ins set 2 % inside read inside it. A deck with three or five switch instances, a cell name that is not a switch size, a netlist without the cell, a garbled netlist and a missing header or netlist each make the command fail.

Figures
~~~~~~~

The tables give the extracted cells from ``signoff run signoff/primitives.toml``, run on b1e35d3 with uncommitted changes and read from ``build/signoff/primitives/spec/values.csv``. The first run of these rows, with ``--only lock,drc,lvs,pex,lef,spec,rebuilt``, gave the same figures.

.. list-table:: Extracted switch_w100, W = 100 um in 20 fingers
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row
   * - On resistance
     - 7.21 ohm
     - 10.27 ohm
     - 6.01 ohm
     - at most 11.1 ohm
   * - A to VSS, off
     - 32.58 fF
     - 36.65 fF
     - 29.85 fF
     - at most 40.4 fF
   * - B to VSS, off
     - 29.49 fF
     - 33.16 fF
     - 27.02 fF
     - at most 36.5 fF
   * - A to B, off
     - 32.60 fF
     - 31.86 fF
     - 33.32 fF
     - at most 36.7 fF
   * - Gate resistance
     - 11.72 kohm
     - 13.12 kohm
     - 10.49 kohm
     - at least 10 kohm

.. list-table:: Extracted switch_w25, W = 25 um in 5 fingers
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row
   * - On resistance
     - 28.20 ohm
     - 40.45 ohm
     - 23.39 ohm
     - at most 43.5 ohm
   * - A to VSS, off
     - 9.77 fF
     - 10.87 fF
     - 9.03 fF
     - at most 12.0 fF
   * - B to VSS, off
     - 9.56 fF
     - 10.66 fF
     - 8.82 fF
     - at most 11.8 fF
   * - A to B, off
     - 8.01 fF
     - 7.83 fF
     - 8.18 fF
     - at most 9.1 fF
   * - Gate resistance
     - 11.27 kohm
     - 12.59 kohm
     - 10.11 kohm
     - at least 10 kohm

At tt both cells read, to the digits given there, the figures that the topology study measured on its own extraction of the same sizes (Topology study, The candidates, the table of extracted switches at tt). The on resistance of switch_w25 is 3.91 times that of switch_w100 at tt, close to the width ratio of 4.

The gate resistance row is the plan's. The other rows are each size's datasheet maxima, set as the switch's are. Each capacitance row lies 10 % above the worst corner, rounded up to the next 0.1 fF. signoff simulates the extracted wiring at its 27 C resistance, so each size was also run at slow_hot with every wiring resistor scaled by 1.4, the plan's factor for the metals at 125 C. That run took signoff's slow_hot deck and extracted netlist from ``signoff sim signoff/primitives.toml CELL``, scaled the ``Rw`` lines of the netlist and ran the deck again with ngspice. It raised the on resistance of switch_w100 from 10.27 to 10.67 ohm and that of switch_w25 from 40.45 to 41.78 ohm. Each on-resistance row lies 4 % above its scaled figure, rounded up to the next 0.1 ohm.

switch_w25's gate resistance at fast_cold, 10.11 kohm, is the closest figure to its row, 1.1 % over the minimum.

The gate driver's bench loads its outputs with these two cells. ``make`` extracts both once with ``signoff extract signoff/primitives.toml switch_w100 switch_w25`` into ``build/extracted``, and ``benches/gate_driver.py`` includes those netlists and fails when one is missing. They equal the netlists that signoff's pex check writes for the two cells.

Spiral inductor
---------------

The spiral is the series inductor of every section of the delay line. It is a square spiral on TopMetal2 with a grounded shield of Metal1 strips under it. The kit has no simulation model for its inductor2 device, so the generator also writes the model ``build/models/inductor2.spice``, which every simulation includes.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - LA
     - analog
     - TopMetal2
     - outer end, on a pad below the middle of the bottom side
   * - LB
     - analog
     - TopMetal2
     - inner end, on a pad beside LA, reached by a TopMetal1 lead under the turns
   * - VSS
     - ground
     - Metal1
     - shield frame and its substrate tap

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Drawable range
   * - ``width_nm``, trace width
     - 8000
     - 2000 to 20000, a multiple of 10 nm
   * - ``spacing_nm``, space between turns
     - 2000
     - 2000 to 20000, a multiple of 10 nm
   * - ``outer_nm``, outer side, edge to edge
     - 68000
     - 20000 to 300000, a multiple of 10 nm, and at least 3 w + (3 n - 2)(w + s) so that the innermost bottom side holds its corner and its lead
   * - ``turns``
     - 2
     - 1 to 4

Layout
~~~~~~

Each turn is a TopMetal2 ring, open on the bottom side. The current enters the outer ring from the LA lead, runs once around, and steps up to the next ring through a TopMetal1 jog with a TopVia2 square at each end. The innermost ring ends on the LB lead, which runs down on TopMetal1 under the outer rings to its pad. The leads and jogs sit one pitch apart around the middle of the bottom side, so every gap between the ends of a ring is one spacing wide.

The kit's LVS deck reads this drawing as an inductor2 with the drawn sizes. It takes the width and the spacing from TopMetal2 inside the IND marker, the turns from the number of TopMetal2 pieces there, and the outer side from the marker's top edge, away from the pins. Its d is the inner diameter, 32 um for the default. The generator draws the IND marker over the turns and the leads, IND pins across the marker's bottom edge with the texts LA and LB, and the text inductor2. The schematic's instance carries the same sizes and the model's inductance, ``XL1 LA LB VSS inductor2 w=8u s=2u d=32u nr_r=2 ldc=258.79p``, and signoff's LVS run on the deck matched them. The deck compares w, s, d and nr_r and does not read ldc. It does read a parameter named l, which the drawn device lacks, so the model's inductance has the name ldc.

Model
~~~~~

The model is a lumped pi network. Its series inductance is the partial inductance of the drawn spiral: Greenhouse's sum of Grover's self inductance of every straight bar and twice the signed mutual inductance of every pair of parallel bars, over the path from the LA pad's edge through the turns and the TopMetal1 jog to the LB pad's edge (``src/partial.rs``). The generator takes the bars from its own geometry (``Spiral::bars``) and writes the sum on every instance as ``ldc``. The model has no inductance of its own, and an instance without ``ldc`` stops the simulation. The figures below are for the default spiral at 27 C, from the generator and from ``tests/python/test_spiral_model.py``, which simulates the model in ngspice.

.. list-table:: Model of the default spiral at 27 C
   :header-rows: 1

   * - Element
     - Value
     - Source
   * - Series inductance
     - 258.8 pH at DC, 258.0 pH at 1 GHz, 246.4 pH at 6 GHz
     - the partial-inductance sum of the 13 drawn bars; the skin-effect branch takes its inductance out as the frequency rises
   * - DC resistance
     - 0.933 ohm
     - 0.550 ohm of turns (400 um of 8 um trace at 0.011 ohm per square), 0.085 ohm of leads and jog, 0.298 ohm of 60 TopVia2 cuts at 1.1 ohm each
   * - Resistance at 125 C
     - 1.256 ohm at DC
     - every resistor carries the kit's aluminium coefficient tc1 = 0.00353, so it is 1.346 times its 27 C value
   * - Capacitance to the shield
     - 13.8 fF at each end
     - 11.9 fF of trace area over Metal1 through 9.73 um of oxide and 15.7 fF of edge fringe, halved
   * - Capacitance from LA to LB
     - 0.83 fF
     - the LB lead's crossing under the outer turn through 2.8 um of oxide

A resistor in parallel with an inductor carries the skin effect. It matches the skin resistance at 6 and 12 GHz, and it lowers the inductance by 4.8 % at 6 GHz, which is about the trace's internal inductance. ``Spiral::model_henry`` gives the model's inductance at any frequency in closed form, as the spiral bench reads it from -1/Y21, and ``suwline spiral`` prints it at 1 and 6 GHz. ``test_generator_inductance_at_a_frequency_matches_the_model`` holds it to ngspice on the model within 0.2 % at 1 and 6 GHz. The extracted default spiral reads 247.3 pH at 6 GHz at tt in the spiral bench, 0.3 % above the closed form, because Magic's wiring puts more capacitance across the spiral than the model does.

The kit's coefficient gives 1.346 times the 27 C resistance at 125 C, against the plan's round 1.4. ``tests/python/test_spiral_model.py`` holds the simulated ratio to 1.4 within 5 % and to the kit's coefficient within 0.1 %, the DC resistance to the generator's hand sum within 0.2 %, the low-frequency inductance to ``ldc`` within 0.1 %, and the 6 GHz resistance to a hand sum within 2 %. The Rust test ``dc_resistance_matches_the_drawn_wiring`` counts the TopVia2 cuts in the drawn cell and holds the model's resistance to the drawn wiring.

With ``ext=1`` the model leaves out its capacitances, for an extraction whose wires carry them. The resistance stays in the model, because the project's extraction gives the wires capacitance only.

The default spiral has a 68 um outer side, not the plan's 65 um. With its inductance held to the drawing, the 65 um spiral reads 224 pH at 6 GHz, and its Q at 6 GHz falls to 5.31 at slow_hot, under the 5.5 of its own row. At 68 um the spiral meets both of its rows, 1.275 ohm against at most 1.3 and a Q of 5.58 against at least 5.5, with little margin on either.

Extraction
~~~~~~~~~~

Magic does not know the inductor2 device, so the spiral cells are signed off on the project's own extraction, ``python/suwline/extraction.py``, which ``make`` runs. It reads each spiral's path from the GDS, cuts a copy of the TopMetal2 trace over 2 um at the midpoint of the path, labels both sides of the cut, and removes the IND marks. Magic extracts the copy for wiring capacitance, and the extraction inserts the model with ``ext=1`` between the nets of the two labels. The line's own extraction will use the same function.

For the default spiral the copy carries 14.7 fF from LA and 18.3 fF from LB to VSS and 10.3 fF from LA to LB, 43.3 fF in all, against the model's 28.4 fF. Magic's figure holds the pads and leads and the side coupling between the turns, which the model leaves out. ``tests/python/test_extraction.py`` holds the two within a factor of 2.

Magic's resistance extraction (``extresist``) was tried on the cut copy in runs outside the repository, whose scripts are not committed. Magic 8.3.629 crashed with a segmentation fault whenever the cut ends were ports, and when the cut was drawn as a TopMetal2 resistor. Without ports at the cut it gave no node there. The copy is therefore extracted for capacitance only, and the wiring resistance stays in the model.

Figures
~~~~~~~

The spiral bench ``benches/spiral.sp`` drives LA with LB held at 0 V and reads the two-port admittances at 1 and 6 GHz. Its post-script ``benches/spiral_post.py`` prints the figures below, and integrates the drawn layout's partial inductance with ``python/suwline/inductance.py``.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``inductance_ph``
     - Im(-1/Y21)/w at 1 GHz
   * - ``inductance_6g_ph``
     - Im(-1/Y21)/w at 6 GHz
   * - ``resistance_ohm``
     - Re(-1/Y21) at 1 GHz
   * - ``q``
     - Im(Z)/Re(Z) at 6 GHz, Z = 1/Y11 with LB shorted
   * - ``capacitance_ff``
     - Im(Y11 + Y21)/w at 1 GHz, LA to VSS
   * - ``partial_ph``
     - the split-filament integration of the drawn path from LA to LB inside the IND marker
   * - ``error_pct``
     - the absolute difference of the two inductances as a share of the integration

The table gives the figures of the extracted default spiral from ``signoff sim signoff/primitives.toml inductance --corner CORNER``, which runs the same deck and netlist as ``signoff run``.

.. list-table:: Extracted default spiral, 2 turns, 8 um trace, 68 um outer side
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row
   * - Inductance at 1 GHz
     - 258.1 pH
     - 258.4 pH
     - 257.6 pH
     -
   * - Inductance at 6 GHz
     - 247.3 pH
     - 250.6 pH
     - 244.4 pH
     -
   * - Split-filament integration
     - 255.6 pH
     - 255.6 pH
     - 255.6 pH
     -
   * - Inductance error
     - 0.95 %
     - 1.08 %
     - 0.76 %
     - at most 10 %
   * - Resistance at 1 GHz
     - 0.958 ohm
     - 1.275 ohm
     - 0.745 ohm
     - at most 1.3 ohm
   * - Q at 6 GHz
     - 6.80
     - 5.58
     - 8.21
     - at least 5.5
   * - LA to VSS at 1 GHz
     - 14.7 fF
     - 14.7 fF
     - 14.7 fF
     -

The resistance and Q rows are the spiral's datasheet limits, set from the first full run of the spiral with a margin beyond its worst corner. They were not changed when the model was corrected. Q stays far below the plan's early estimate of 17, because the vias, leads and jog add 0.38 ohm to the turns' 0.55 ohm and the skin effect raises the turns' share. Larger via squares at the jogs and a wider trace are the levers.

The bench's method is tested in ``tests/python/test_spiral_bench.py`` on ideal stand-ins: a 270 pH, 0.5 ohm branch reads 270 pH, 0.5 ohm and Q of 20.4, unequal end capacitances read on the right side, and the pair's unequal halves come out in order. A stand-in 11 % above a drawn test turn fails the 10 % row and one 9 % above passes it, whichever half of the pair carries the larger error. Missing, empty, truncated and garbled data files and layouts make the post-script fail.

The inductance row
~~~~~~~~~~~~~~~~~~

The specification's row holds the model's inductance to an independent partial-inductance figure of the drawn spiral within 10 %. It is met at every corner, for the spiral and for each half of its pair.

The two figures are independent in method and in code. The model's is Greenhouse's sum of Grover's closed forms, in Rust, over the bars that the generator draws. The check's is a numerical integration in Python over the GDS. It reads the drawn path from LA to LB, splits every bar into filaments of at most 1 um a side, takes the inner integral of Neumann's formula exactly and the outer one by Gauss-Legendre panels, and weighs every filament equally. ``tests/python/test_inductance.py`` shows that doubling the split and the quadrature moves the default spiral by 0.013 %, and one spiral takes under 0.1 s.

.. list-table:: The model's closed form against the integration, from ``test_closed_form_against_the_integration_at_every_built_size``
   :header-rows: 1

   * - Drawing
     - Closed form
     - Integration
     - Difference
   * - Plan's 65 um spiral
     - 235.8 pH
     - 232.7 pH
     - 1.3 %
   * - Default spiral, 68 um
     - 258.8 pH
     - 255.6 pH
     - 1.2 %

The closed form reads about 1.3 % above the integration, within the 3 % that the plan asks of the two. Its hand checks are in the Rust tests of ``src/partial.rs``: a 100 um bar and a pair of aligned filaments against hand calculations, the signs of the currents, offset bars in both orders, and a closed square loop of 200 um side against Grover's formula for a square of rectangular section within 2 %. The integration has its own: a closed square loop of 57 and 100 um against the same formula within 2 %, and two concentric rings against a mesh of filament loops within 1 %. No published spiral with its full drawn geometry and inductance was found to hold either figure to, so that check is still open.

The modified Wheeler expression, which the model used before, gives 269.2 pH for the 65 um spiral and 295.5 pH for the default, 14 to 16 % above the drawing. The current-sheet expression gives 266.3 pH and the data-fitted monomial 265.0 pH for the 65 um spiral. All three were fitted to larger spirals with narrower traces, and none sees the open bottom side, the jog or the leads. ``suwline spiral`` prints the modified Wheeler figure beside the model's for any size.

Sizes for the line
~~~~~~~~~~~~~~~~~~

The line's spirals are cells of their own, one a role, named spiral_ROLE. Each is sized so that its model inductance at 6 GHz meets the target that the topology study gave it (study/line.toml [chosen], doc/topology.rst). ``spiral::LINE_SPIRALS`` holds the targets, turns and trace widths, and ``sized_for`` steps the outer side in 0.1 um steps to the nearest target. ``tests/line_parameters.rs`` holds every role, target, trace and drawn outer side to the study's record. The spacing is 2 um throughout, and every size keeps the default's leads, pads and shield margin. A role whose target lies below the 217 pH that the smallest two-turn spiral of 8 um reaches at 6 GHz takes a narrower trace, or one turn.

``suwline spiral --at-6ghz-ph L [--turns N] [--width-um W]`` sizes a spiral the same way and prints its figures, and ``suwline spiral --outer-um D`` prints those of a given size. The table gives the generator's figures at 27 C from that command.

.. list-table:: Drawn sizes and model figures at 27 C
   :header-rows: 1

   * - Cell
     - In the line
     - Turns and trace
     - Outer side
     - Target at 6 GHz
     - Model at 1 GHz
     - Model at 6 GHz
     - Partial sum (ldc)
     - Modified Wheeler
     - DC resistance
     - End capacitance
   * - spiral_lead_half
     - 1
     - 2 of 7 um
     - 60.5 um
     - 216.1 pH
     - 227.7 pH
     - 215.9 pH
     - 228.5 pH
     - 263.2 pH
     - 1.138 ohm
     - 11.6 fF
   * - spiral_junction
     - 5
     - 2 of 8 um
     - 92.7 um
     - 451.6 pH
     - 468.9 pH
     - 451.7 pH
     - 470.0 pH
     - 528.5 pH
     - 1.205 ohm
     - 20.6 fF
   * - spiral_delay_end_11
     - 2
     - 2 of 12 um
     - 95.3 um
     - 348.3 pH
     - 358.5 pH
     - 348.1 pH
     - 359.2 pH
     - 401.2 pH
     - 0.734 ohm
     - 23.3 fF
   * - spiral_delay_cell_11
     - 1
     - 2 of 8 um
     - 67.7 um
     - 244.1 pH
     - 255.7 pH
     - 244.2 pH
     - 256.5 pH
     - 292.9 pH
     - 0.930 ohm
     - 13.7 fF
   * - spiral_delay_end_22
     - 4
     - 2 of 12 um
     - 95.6 um
     - 350.3 pH
     - 360.9 pH
     - 350.4 pH
     - 361.6 pH
     - 403.8 pH
     - 0.737 ohm
     - 23.4 fF
   * - spiral_delay_cell_22
     - 6
     - 2 of 9 um
     - 71.7 um
     - 248.4 pH
     - 259.3 pH
     - 248.6 pH
     - 259.9 pH
     - 294.6 pH
     - 0.885 ohm
     - 15.0 fF
   * - spiral_fine_first
     - 1
     - 2 of 8 um
     - 76.2 um
     - 310.2 pH
     - 324.0 pH
     - 310.5 pH
     - 324.8 pH
     - 369.9 pH
     - 1.023 ohm
     - 16.1 fF
   * - spiral_fine_cell
     - 13
     - 2 of 6 um
     - 50.7 um
     - 168.6 pH
     - 180.2 pH
     - 168.8 pH
     - 180.9 pH
     - 210.7 pH
     - 1.124 ohm
     - 9.0 fF
   * - spiral_fine_last
     - 1
     - 1 of 8 um
     - 51.3 um
     - 67.8 pH
     - 72.9 pH
     - 67.9 pH
     - 73.3 pH
     - 84.4 pH
     - 0.438 ohm
     - 9.4 fF

Every size is signed off alone in ``signoff/primitives.toml`` on the project's own extraction, with the spiral's three rows: the inductance row at most 10 %, and its own resistance and Q rows, set from this first full run at slow_hot (the resistance plus 5 %, Q less 10 %). Their bench ``benches/spiral_size.py`` runs the spiral's deck with the cell in place of the spiral under signoff's header and netlist, and prints the spiral bench's figures. The table gives them from ``signoff sim signoff/primitives.toml spiral_ROLE --corner CORNER``, in the order tt, slow_hot and fast_cold.

.. list-table:: Extracted sizes
   :header-rows: 1

   * - Cell
     - Integration
     - Inductance error
     - Resistance at 1 GHz
     - Q at 6 GHz
     - Rows
   * - spiral_lead_half
     - 225.4 pH
     - 1.03, 1.18, 0.81 %
     - 1.164, 1.552, 0.902 ohm
     - 5.16, 4.20, 6.27
     - at most 1.63 ohm, Q at least 3.7
   * - spiral_junction
     - 466.5 pH
     - 0.53, 0.63, 0.37 %
     - 1.243, 1.651, 0.969 ohm
     - 9.05, 7.48, 10.89
     - at most 1.74 ohm, Q at least 6.7
   * - spiral_delay_end_11
     - 355.8 pH
     - 0.77, 0.86, 0.64 %
     - 0.758, 1.007, 0.591 ohm
     - 11.44, 9.44, 13.78
     - at most 1.06 ohm, Q at least 8.5
   * - spiral_delay_cell_11
     - 253.3 pH
     - 0.96, 1.09, 0.76 %
     - 0.955, 1.270, 0.742 ohm
     - 6.76, 5.55, 8.17
     - at most 1.34 ohm, Q at least 4.9
   * - spiral_delay_end_22
     - 358.2 pH
     - 0.77, 0.85, 0.64 %
     - 0.760, 1.010, 0.593 ohm
     - 11.47, 9.47, 13.82
     - at most 1.06 ohm, Q at least 8.5
   * - spiral_delay_cell_22
     - 256.7 pH
     - 0.99, 1.11, 0.82 %
     - 0.908, 1.208, 0.705 ohm
     - 7.30, 5.97, 8.84
     - at most 1.27 ohm, Q at least 5.3
   * - spiral_fine_first
     - 321.6 pH
     - 0.75, 0.86, 0.57 %
     - 1.053, 1.400, 0.819 ohm
     - 7.63, 6.28, 9.20
     - at most 1.47 ohm, Q at least 5.6
   * - spiral_fine_cell
     - 178.0 pH
     - 1.26, 1.44, 0.99 %
     - 1.148, 1.531, 0.890 ohm
     - 4.12, 3.36, 5.00
     - at most 1.61 ohm, Q at least 3.0
   * - spiral_fine_last
     - 71.6 pH
     - 1.86, 2.05, 1.55 %
     - 0.449, 0.598, 0.349 ohm
     - 4.12, 3.39, 4.96
     - at most 0.63 ohm, Q at least 3.0

The closed form reads 1.0 to 2.3 % above the integration at every size, the largest on the one-turn spiral_fine_last. The fine cell's 6 um trace costs it Q: 3.36 at slow_hot, against 5.6 to 9.5 for the wider traces. The study kept it because the fine cell's target lies below what a two-turn spiral of 7 um or more can reach. The delay arms' ends take a 12 um trace, which lowers their resistance and with it the S21 spread at slow_hot (doc/topology.rst).

Crossings
~~~~~~~~~

A spiral has no supply, and its model's only corner dependence is the temperature of its resistors. The process and the supply reach nothing in it. Neither do the kit's resistor and capacitor corners, because the model carries its own sheet resistances and the project's extraction gives the wiring a fixed capacitance. So the crossings move a spiral only through the temperature, and only to the two temperatures of the locked corners.

The bench of the spiral, of its pair and of each of the nine sizes was run once outside CI at each crossing, on the extracted netlists. BENCH below is ``inductance`` for the spiral, ``spiral_pair`` for the pair and the cell's name for each size. The table shows the two temperatures, and each column comes from two commands that printed the same figures to the last digit.

.. list-table:: Commands behind the spiral columns
   :header-rows: 1

   * - Columns
     - Commands
     - Same figures as
   * - -40 C
     - ``signoff sim signoff/primitives.toml BENCH --corner slow_hot --at temp=-40`` and ``signoff sim study/crossings.toml BENCH --corner fast_cold_wcs``
     - fast_cold
   * - 125 C
     - ``signoff sim signoff/primitives.toml BENCH --corner fast_cold --at temp=125 --at vdd=1.08`` and ``signoff sim study/crossings.toml BENCH --corner slow_hot_bcs``
     - slow_hot

For the spiral and its pair, signoff refused ``--at vdd=1.08`` and printed ``SIGNOFF ERROR: the deck of bench inductance never uses {vdd}, which this row or its corners set``, with ``spiral_pair`` in place of ``inductance`` for the pair. Their decks have no supply, so their 125 C column comes from ``--corner fast_cold --at temp=125`` in place of the first command. The sizes' bench is a command, which signoff does not hold to the supply, and it took the full options.

.. list-table:: Extracted spirals at the crossings
   :header-rows: 1

   * - Cell
     - Inductance error, -40 C
     - Resistance, -40 C
     - Q, -40 C
     - Inductance error, 125 C
     - Resistance, 125 C
     - Q, 125 C
     - Rows
   * - spiral
     - 0.76 %
     - 0.745 ohm
     - 8.21
     - 1.08 %
     - 1.275 ohm
     - 5.58
     - at most 1.3 ohm, Q at least 5.5
   * - spiral_pair, the worse half
     - 0.76 %
     - 0.745 ohm
     - 8.21
     - 1.08 %
     - 1.275 ohm
     - 5.58
     - at most 1.3 ohm, Q at least 5.5
   * - spiral_lead_half
     - 0.81 %
     - 0.902 ohm
     - 6.27
     - 1.18 %
     - 1.552 ohm
     - 4.20
     - at most 1.63 ohm, Q at least 3.7
   * - spiral_junction
     - 0.37 %
     - 0.969 ohm
     - 10.89
     - 0.63 %
     - 1.651 ohm
     - 7.48
     - at most 1.74 ohm, Q at least 6.7
   * - spiral_delay_end_11
     - 0.64 %
     - 0.591 ohm
     - 13.78
     - 0.86 %
     - 1.007 ohm
     - 9.44
     - at most 1.06 ohm, Q at least 8.5
   * - spiral_delay_cell_11
     - 0.76 %
     - 0.742 ohm
     - 8.17
     - 1.09 %
     - 1.270 ohm
     - 5.55
     - at most 1.34 ohm, Q at least 4.9
   * - spiral_delay_end_22
     - 0.64 %
     - 0.593 ohm
     - 13.82
     - 0.85 %
     - 1.010 ohm
     - 9.47
     - at most 1.06 ohm, Q at least 8.5
   * - spiral_delay_cell_22
     - 0.82 %
     - 0.705 ohm
     - 8.84
     - 1.11 %
     - 1.208 ohm
     - 5.97
     - at most 1.27 ohm, Q at least 5.3
   * - spiral_fine_first
     - 0.57 %
     - 0.819 ohm
     - 9.20
     - 0.86 %
     - 1.400 ohm
     - 6.28
     - at most 1.47 ohm, Q at least 5.6
   * - spiral_fine_cell
     - 0.99 %
     - 0.890 ohm
     - 5.00
     - 1.44 %
     - 1.531 ohm
     - 3.36
     - at most 1.61 ohm, Q at least 3.0
   * - spiral_fine_last
     - 1.55 %
     - 0.349 ohm
     - 4.96
     - 2.05 %
     - 0.598 ohm
     - 3.39
     - at most 0.63 ohm, Q at least 3.0

Every row holds at every crossing, by the margins of the locked corners. The inductance error is at most 2.05 %, against the row's 10 %. The closest figures are the default spiral's and its pair's at 125 C. Their Q of 5.58 is 1.4 % over its minimum of 5.5, and their 1.275 ohm is 1.9 % under its maximum of 1.3 ohm. At 125 C the sizes stand 4.8 to 5.2 % under their resistance rows and 11 to 13 % over their Q rows, the margins that the rows were set with.

Spiral pair
~~~~~~~~~~~

The pair places two spirals side by side so that their shields share one frame side, which joins their VSS. Its ports are LA1, LB1, LA2, LB2 and VSS. Its bench drives each half in turn, and each half reads as the single spiral does. It carries the spiral's rows, and each half meets them as the spiral does. At the crossings its worse half reads the spiral's figures to the last digit, as the table above shows.

Shield
------

The shield lies under the spiral and ends its electric field at VSS, so that the substrate adds no loss. It is a square of Metal1 strips inside a Metal1 frame on a p+ substrate tap. The strips fill four triangles split by the square's diagonals, each strip across the current of the spiral side above it, and each hangs from its own frame side. Strips of neighbouring triangles stop one gap apart along the diagonals. The frame and the tap are cut once, at the middle of the bottom side, so no metal or tap loop closes around the spiral to carry eddy currents.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Drawable range
   * - ``side_nm``, square inside the frame
     - 89000
     - 10000 to 400000, a multiple of 10 nm
   * - ``strip_nm``, strip width
     - 1000
     - 160 to 5000, a multiple of 10 nm
   * - ``gap_nm``, gap between strips
     - 500
     - 220 to 5000, a multiple of 10 nm

The shield's only port is VSS, on every piece of the frame. The spiral draws the shield 12 um beyond its outer side on every side, so the shield also lies under the leads and pads.

The shield holds no device, so its bench reads the drawn layout. ``benches/shield_post.py`` merges Metal1 and Activ and prints ``loops``, the holes of the two merged layers, and ``coverage_pct``, the merged Metal1 as a share of the cell. It first checks that signoff's netlist holds the cell with the port VSS. The drawn shield has no loop and covers 66.7 % of its cell, the pair 66.3 %. The loop rows allow none, and the coverage rows ask for at least 60 %. The Rust tests hold the same: no hole in Metal1 or Activ of the shield or the spiral, a gap of at least one strip gap between strips of neighbouring triangles, and a hole found when the frame is closed.

The shield pair shares one frame side like the spiral pair. Both frames keep their cut, so the pair closes no loop either.

Crossings
~~~~~~~~~

The shield and its pair have no crossings to run. Their bench reads the drawn layout, which no corner moves, so signoff runs it once and without a corner.

MOS capacitance array
---------------------

The MOS capacitance array is the varactor of the fine section's shunt branches. Its units are sg13_lv_nmos devices whose drain and source sit on LINE and whose gates sit on TUNE. The body and a p+ substrate ring sit at VSS. With LINE at 0 V DC, the channel inverts as TUNE rises towards VDD, so the capacitance from LINE rises with TUNE. In the line, TUNE is the fine cell's tuning node, held at RF ground by a MIM capacitor array and fed from VTUNE.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - LINE
     - analog
     - Metal2
     - drains and sources, the bus below every row
   * - TUNE
     - analog
     - Metal1
     - gates, the bar over the gate bus above every row
   * - VSS
     - ground
     - Metal1
     - body and substrate ring

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Drawable range
   * - ``finger_width_nm``
     - 1100
     - 500 to 5000 on the 5 nm grid
   * - ``length_nm``, gate length
     - 300
     - 300 to 2000 on the 5 nm grid
   * - ``fingers`` of one unit
     - 5
     - 1 to 20
   * - ``rows``, ``columns`` of units
     - 1, 3
     - 1 to 8, 1 to 16

The gate is at least 0.3 um long, because at 0.13 um the overlap capacitance holds the tuning ratio near 1.5. The default has 16.5 um of gate in three units of five fingers. The plan asked for 15 um in 15 fingers, which swung 48.7 fF at tt in the schematic run of doc/design_review.rst. Extracted, the same 15 um swung only 44.2 fF at tt and 41.5 fF at slow_hot. The reason is that the kit's model takes a shorter overlap for an extracted device (its ``pre_layout = 0``) than for a schematic one. The fingers were therefore widened from 1.0 to 1.1 um.

Layout
~~~~~~

Each unit is one Activ island with its fingers across it, and the units of a row stand 0.5 um apart. The gates run up into one gate bus along the row, contacted all along its length under the TUNE bar. The source and drain strips carry one column of contacts under a Metal1 strip of contact width, and every strip runs down into the LINE bus. The LINE bus is Metal1 under Metal2, 1 um wide, joined by a Via1 array, so every unit reaches LINE through a short strip. Rows stack upwards, with their TUNE bars joined by a Metal1 strap at the left and their LINE buses by a Metal2 strap at the right. The ring clears every inner shape by 0.4 um, as the switch's does.

Figures
~~~~~~~

The varactor bench ``benches/varactor.sp`` drives LINE at 0 V DC and reads Y = I/V at 6 GHz. It holds TUNE with a DC source and steps it from 0 V to VDD in 50 mV steps, with VDD always as the last point. ``benches/varactor_post.py`` prints the figures below.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``capacitance_low_ff``, ``capacitance_high_ff``
     - Im(Y)/w at TUNE = 0 V and at TUNE = VDD
   * - ``swing_ff``, ``ratio``
     - the high less the low capacitance, and the high over the low
   * - ``q_low``, ``q_high``, ``q_min``
     - Im(Y)/Re(Y) at the two ends, and the lower of the two
   * - ``slope_ff_per_v``, ``slope_at_v``
     - the steepest change of capacitance between adjacent steps, and the midpoint of those two steps

The table gives the extracted array from ``signoff run signoff/primitives.toml``. Each corner's full figures come from ``signoff sim signoff/primitives.toml varactor --corner CORNER``. signoff extracts the layout with Magic, with resistance and capacitance.

.. list-table:: Extracted MOS capacitance array, default
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row
   * - Capacitance at TUNE = 0 V
     - 33.8 fF
     - 35.7 fF
     - 32.7 fF
     -
   * - Capacitance at TUNE = VDD
     - 82.3 fF
     - 81.3 fF
     - 84.0 fF
     -
   * - Swing
     - 48.5 fF
     - 45.6 fF
     - 51.3 fF
     - at least 44 fF
   * - Ratio
     - 2.43
     - 2.28
     - 2.57
     -
   * - Q at 0 V
     - 423
     - 400
     - 434
     -
   * - Q at VDD
     - 126
     - 134
     - 120
     -
   * - Least Q
     - 126
     - 134
     - 120
     - at least 10
   * - Steepest slope
     - 208 fF/V at 0.325 V
     - 157 fF/V at 0.325 V
     - 257 fF/V at 0.325 V
     -

The swing row comes from the plan's fine section, whose nodes swing about 48 fF at tt, and from the bare device's 45.8 fF at its slowest corner. The Q row keeps the twelve fine cells' loss in their varactors under about 1 dB at 10 GHz, because a varactor of quality q adds about w C Z0 / 2q neper to each cell. The extracted array reads 33.8 fF at 0 V at tt, against 23.6 fF for the schematic (``--schematic``), so about 10 fF more of fixed capacitance sits on LINE. The contacts and strips in series with the channel bring Q at VDD from 196 in the schematic to 126. The topology study must take the extracted figures, and its fine cells carry 33.8 fF per varactor before any route.

.. list-table:: Capacitance against TUNE, extracted, same runs
   :header-rows: 1

   * - TUNE
     - tt
     - slow_hot
     - fast_cold
   * - 0 V
     - 33.8 fF
     - 35.7 fF
     - 32.7 fF
   * - 0.2 V
     - 34.9 fF
     - 38.4 fF
     - 33.6 fF
   * - 0.25 V
     - 37.5 fF
     - 42.5 fF
     - 36.6 fF
   * - 0.3 V
     - 44.7 fF
     - 49.6 fF
     - 46.6 fF
   * - 0.35 V
     - 55.1 fF
     - 57.4 fF
     - 59.5 fF
   * - 0.4 V
     - 63.4 fF
     - 63.7 fF
     - 67.6 fF
   * - 0.45 V
     - 68.7 fF
     - 68.1 fF
     - 72.2 fF
   * - 0.5 V
     - 72.1 fF
     - 71.2 fF
     - 75.0 fF
   * - 0.6 V
     - 75.9 fF
     - 75.1 fF
     - 78.2 fF
   * - 0.8 V
     - 79.5 fF
     - 78.9 fF
     - 81.2 fF
   * - 1.0 V
     - 81.3 fF
     - 80.8 fF
     - 82.7 fF
   * - VDD
     - 82.3 fF at 1.2 V
     - 81.3 fF at 1.08 V
     - 84.0 fF at 1.32 V

As in the design review's run, most of the change falls within 0.2 V around the threshold, from about 0.25 to 0.45 V. This is the region that the iip3 bench must sweep.

Hand check
~~~~~~~~~~

``test_varactor_at_vdd_against_its_oxide`` in ``tests/python/test_array_hand_checks.py`` simulates the committed schematic view with the kit's models at tt through the same deck and post-script. It compares the capacitance at VDD with the oxide capacitance of the drawn gate, 3.9 e0 / 2.24 nm over 16.5 um by 0.3 um, which is 76.3 fF. To that it adds the overlap oxide of 29.4 nm on both sides of every finger under 2 nm, which is 16.8 fF. The hand sum is 93.1 fF, and the schematic reads 77.1 fF, 83 % of it. The inverted channel lies a little below the oxide, so the hand sum is an upper figure. The test holds the simulated value between 75 % and 105 % of the hand sum, and the swing between half the gate oxide and all of it. The extracted array's 82.3 fF at tt is 88 % of the same hand sum.

Crossings
~~~~~~~~~

The varactor bench was run once at each crossing, outside CI, on the extracted array. The commands are the switch's with ``varactor`` as the bench, as in ``signoff sim study/crossings.toml varactor --corner slow_hot_bcs``, and the first column gives each run's configuration and options.

.. list-table:: Extracted array at the crossings
   :header-rows: 1

   * - Configuration and options
     - Process, passives, supply, temperature
     - Swing
     - Least Q
     - Steepest slope
   * - ``signoff/primitives.toml --corner slow_hot --at temp=-40``
     - ss, wcs, 1.08 V, -40 C
     - 46.6 fF
     - 130
     - 258 fF/V at 0.425 V
   * - ``signoff/primitives.toml --corner fast_cold --at temp=125 --at vdd=1.08``
     - ff, bcs, 1.08 V, 125 C
     - 49.0 fF
     - 125
     - 158 fF/V at 0.225 V
   * - ``signoff/primitives.toml --corner fast_cold --at temp=125``
     - ff, bcs, 1.32 V, 125 C
     - 50.1 fF
     - 122
     - 158 fF/V at 0.225 V
   * - ``study/crossings.toml --corner slow_hot_bcs``
     - ss, bcs, 1.08 V, 125 C
     - 45.6 fF
     - 134
     - 157 fF/V at 0.325 V
   * - ``study/crossings.toml --corner fast_cold_wcs``
     - ff, wcs, 1.32 V, -40 C
     - 51.3 fF
     - 120
     - 257 fF/V at 0.325 V
   * - Row
     -
     - at least 44 fF
     - at least 10
     -

Both rows hold at every crossing. The least swing is 45.6 fF at slow_hot_bcs, 3.6 % over its minimum of 44 fF, and the least Q is 120 at fast_cold_wcs, twelve times its minimum. The array holds no resistor or capacitor of the kit, so the passive corner moves nothing in it. The runs at slow_hot_bcs and fast_cold_wcs print the figures of slow_hot and fast_cold to the last digit. The cold slow corner is the steepest, at 258 fF/V, above the 257 fF/V of fast_cold, and its threshold moves up to 0.425 V. The hot fast corner moves it down to 0.225 V. So across corners and crossings the threshold region spans about 0.2 to 0.45 V, which the iip3 bench's sweep must cover.

The bench's method is tested in ``tests/python/test_varactor_bench.py`` on ideal stand-ins: a capacitance that rises with TUNE as a tanh with a series resistor, its mirror image that falls with TUNE, and pairs of unequal halves in both orders. Each figure agrees with its hand value within 1 %. Stand-ins just past and just inside each row land on their sides of it, and the sweep ends at VDD for 1.08, 1.2 and 1.32 V. Missing, empty, truncated, garbled, NaN and wrongly headed data make the post-script fail.

MOS capacitance array pair
--------------------------

The pair places two arrays side by side so that they share one side of the substrate ring. Its ports are LINE1 and TUNE1 of the left array, LINE2 and TUNE2 of the right one, and VSS. Its bench ``benches/varactor_pair.sp`` sweeps both halves in one run. Each half reads the single array's figures within 0.1 % (least Q 126.3 against 126.25 at tt), and the pair is held to the same rows.

Crossings
~~~~~~~~~

The pair's bench was run with the array's five commands, with ``varactor_pair`` as the bench. At every crossing each half reads the array's swing to the last digit and its least Q within 0.1 %, so the pair holds both rows by the array's margins. The table gives the worse half.

.. list-table:: Extracted array pair at the crossings, the worse half
   :header-rows: 1

   * - Configuration and options
     - Process, passives, supply, temperature
     - Swing
     - Least Q
   * - ``signoff/primitives.toml --corner slow_hot --at temp=-40``
     - ss, wcs, 1.08 V, -40 C
     - 46.6 fF
     - 130
   * - ``signoff/primitives.toml --corner fast_cold --at temp=125 --at vdd=1.08``
     - ff, bcs, 1.08 V, 125 C
     - 49.0 fF
     - 125
   * - ``signoff/primitives.toml --corner fast_cold --at temp=125``
     - ff, bcs, 1.32 V, 125 C
     - 50.1 fF
     - 122
   * - ``study/crossings.toml --corner slow_hot_bcs``
     - ss, bcs, 1.08 V, 125 C
     - 45.6 fF
     - 134
   * - ``study/crossings.toml --corner fast_cold_wcs``
     - ff, wcs, 1.32 V, -40 C
     - 51.3 fF
     - 120
   * - Row
     -
     - at least 44 fF
     - at least 10

MIM capacitor array
-------------------

The MIM capacitor array holds a fine cell's tuning node at RF ground. Its units are the kit's cap_cmim devices, each a square MIM between a Metal5 bottom plate and a TopMetal1 top plate.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - TOP
     - analog
     - TopMetal1
     - top plate over every unit
   * - BOT
     - analog
     - Metal5
     - bottom plate under every unit, with a 2 um tab below the array

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Drawable range
   * - ``unit_side_nm``, side of one square unit
     - 18500
     - 2000 to 75000, a multiple of 10 nm
   * - ``rows``, ``columns`` of units
     - 2, 2
     - 1 to 8 each

Each unit is at most 75 um square, the kit's largest MIM device (MIM.g). The units stand 1.2 um apart over one Metal5 plate that runs 0.6 um beyond them. The Vmim cuts are 0.42 um squares, spaced 0.84 um, kept 0.6 um inside the MIM. So one TopMetal1 plate, 0.1 um inside the array's outer edge, can take every cut. The default is four units of 18.5 um, 2.065 pF by the kit's 1.5 fF per um2 and 0.04 fF per um of edge. The unit count is kept small, because signoff's extraction takes minutes for a few hundred units. Magic's resistance extraction can fail on a cell without MOS devices, so the MIM cells are extracted with capacitance only.

Figures
~~~~~~~

``benches/mim.sp`` drives TOP at 6 GHz with BOT grounded, and ``benches/mim_post.py`` prints ``capacitance_ff``, Im(Y)/w, and ``q``, Im(Y)/Re(Y).

.. list-table:: Extracted MIM capacitor array, default, from ``signoff sim signoff/primitives.toml mim --corner CORNER``
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row
   * - Capacitance
     - 2078 fF
     - 2285 fF
     - 1873 fF
     - at least 1800 fF
   * - Q at 6 GHz
     - 940
     - 854
     - 1045
     -

slow_hot takes the kit's worst-case capacitor corner and fast_cold its best case, 10 % above and below typical. The row asks for the typical 2 pF less those 10 %.

The hand check is ``test_mim_against_its_area_and_edge`` in ``tests/python/test_array_hand_checks.py``. The drawn area times the kit's capacitance per area plus its edge is 4 x (1.5 fF/um2 x 342.25 um2 + 0.04 fF/um x 74 um), which is 2065.3 fF. The schematic simulates to 2065.3 fF, and the test holds it within 5 %. The extracted array reads 2078.3 fF at tt, 0.6 % above the hand figure. Magic adds 7.7 fF from TOP to BOT, where the top plate lies over Metal5 outside the MIM.

A fine cell's tuning node sees the MIM in series with the varactor's gate. At 2 GHz the extracted MIM is 38.3 ohm, and the varactor at VDD is 967 ohm. That is a ratio of 25, so the MIM takes about 4 % of the varactor's capacitance at VDD. ``test_mim_holds_the_tuning_node_at_rf_ground`` holds the schematic ratio, 26.8, to at least 20.

Crossings
~~~~~~~~~

The MIM bench was run once at each crossing, outside CI, on the extracted array. The commands are the switch's, less the one at 1.32 V and 125 C, with ``mim`` as the bench, and the first column gives each run's configuration and options.

.. list-table:: Extracted MIM capacitor array at the crossings
   :header-rows: 1

   * - Configuration and options
     - Process, passives, supply, temperature
     - Capacitance
     - Q at 6 GHz
   * - ``signoff/primitives.toml --corner slow_hot --at temp=-40``
     - ss, wcs, 1.08 V, -40 C
     - 2283.1 fF
     - 855
   * - ``signoff/primitives.toml --corner fast_cold --at temp=125 --at vdd=1.08``
     - ff, bcs, 1.08 V, 125 C
     - 1873.7 fF
     - 1044
   * - ``study/crossings.toml --corner slow_hot_bcs``
     - ss, bcs, 1.08 V, 125 C
     - 1873.7 fF
     - 1044
   * - ``study/crossings.toml --corner fast_cold_wcs``
     - ff, wcs, 1.32 V, -40 C
     - 2283.1 fF
     - 855
   * - Row
     -
     - at least 1800 fF
     -

The row holds at every crossing. The kit's capacitor corner sets the capacitance, and the process, the supply and the temperature move it by under 0.1 %. The lowest figure, 1873.7 fF with cap_bcs at 125 C, is 4.1 % over the row's 1800 fF, and fast_cold itself reads 1872.5 fF.

MIM capacitor array pair
------------------------

The pair places two arrays 2 um apart, with no port shared. Its ports are TOP1, BOT1, TOP2 and BOT2. Its bench measures both halves in one run, each within 0.1 % of the single array, and the pair is held to the same row.

Crossings
~~~~~~~~~

The pair's bench was run with the array's four commands, with ``mim_pair`` as the bench. At every crossing each half reads the array's figures within 0.1 %, so the pair holds the row by the array's margin. The table gives the worse half.

.. list-table:: Extracted MIM capacitor array pair at the crossings, the worse half
   :header-rows: 1

   * - Configuration and options
     - Process, passives, supply, temperature
     - Capacitance
     - Q at 6 GHz
   * - ``signoff/primitives.toml --corner slow_hot --at temp=-40``
     - ss, wcs, 1.08 V, -40 C
     - 2283.8 fF
     - 855
   * - ``signoff/primitives.toml --corner fast_cold --at temp=125 --at vdd=1.08``
     - ff, bcs, 1.08 V, 125 C
     - 1874.3 fF
     - 1044
   * - ``study/crossings.toml --corner slow_hot_bcs``
     - ss, bcs, 1.08 V, 125 C
     - 1874.3 fF
     - 1044
   * - ``study/crossings.toml --corner fast_cold_wcs``
     - ff, wcs, 1.32 V, -40 C
     - 2283.8 fF
     - 855
   * - Row
     -
     - at least 1800 fF
     -

Guard ring
----------

The guard ring encloses a block in a closed p+ substrate ring at VSS, with a grounded shield ring of stacked metals drawn on the same footprint above it. The delay line sits inside one guard ring, so that the substrate around it and the metal above its edge are held at ground all the way round. The cell holds no device.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - VSS
     - ground
     - Metal1
     - the ring, its contacts and the whole shield stack

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Drawable range
   * - ``inner_width_nm``, width of the inner outline
     - 20000
     - 2000 to 4000000, a multiple of 10 nm
   * - ``inner_height_nm``, height of the inner outline
     - 20000
     - 2000 to 4000000, a multiple of 10 nm
   * - ``ring_width_nm``, width of both rings
     - 2000
     - 1000 to 10000, a multiple of 10 nm, so that the wide-metal spacing rules M1.f and Mn.f never apply
   * - ``shield_metals``, metals of the shield ring from Metal1 up
     - 5, Metal1 to Metal5
     - 2 to 5

Layout
~~~~~~

The ring is drawn as four corner squares and four sides between them. Each piece carries Activ, pSD grown by 0.03 um, Metal1 and the shield metals, with contact arrays from the p+ to Metal1 and via fences between each metal and the next. The cuts keep the array spacings of the kit, 0.20 um for contacts and 0.29 um for vias, and the sides hold their cuts one array space back from the corners. So two rings that share one side, as in the pair, put their corner cuts on the same spots. TopMetal1 and TopMetal2 stay free above the ring, for the line's RF path and its control lines to cross it.

The pair places two rings side by side on one shared side. Its only port is VSS.

The ring rule
~~~~~~~~~~~~~

No check of signoff sees a cut ring, because a cut guard ring is still a clean substrate tap. The project's own ring rule, ``python -m suwline.ring_rule GDS CELL [--rings N] [--shield METALS]`` (``python/suwline/ring_rule.py``), reads the cell with its subcells, merges Activ AND pSD into the guard ring and the AND of the shield metals into the shield ring, and takes each ring as its merged polygon with the largest extent. A ring passes when it has exactly N closed loops, one unless you give ``--rings``, and every MOS gate, rppd resistor, MIM capacitor and spiral of the cell lies inside one of them. An rppd resistor is its body as the kit's LVS deck defines it, PolyRes AND EXTBlock AND pSD AND SalBlock (The rppd resistor, above), so a poly wire under the same implants is no item. It prints one line for each ring with its loops and what lies outside, the figures ``items``, ``guard_loops``, ``shield_loops``, ``outside`` and ``rings``, and a last line that says pass or fail. A missing or unreadable layout, a missing cell or an unknown shield metal stops it with exit code 2.

``tests/python/test_ring_rule.py`` draws small rings and holds the rule to them: an intact ring around a gate, a resistor, a MIM and a spiral passes, and so does a ring with a poly wire under rppd implants but without PolyRes outside it. A ring cut by one segment, a gap at a corner, a missing pSD or shield metal, a gate or a resistor outside the ring, two separate rings, two rings sharing a side without ``--rings 2``, and missing or garbled inputs each fail with their reason.

Figures
~~~~~~~

The bench ``benches/ring_post.py`` runs the rule on the cell and prints its figures, which the rows below judge. It reads the drawn layout, which no corner moves. ``signoff run signoff/primitives.toml`` gave these figures.

.. list-table::
   :header-rows: 1

   * - Cell
     - Guard ring loops
     - Shield ring loops
     - Items outside
     - Rows
   * - guard_ring
     - 1
     - 1
     - 0
     - one loop each, nothing outside
   * - guard_ring_pair
     - 2
     - 2
     - 0
     - two loops each, one for each half, nothing outside

The rows sit at the plan's own bounds, one closed ring of each kind around the block, not at a figure of the first run.

The planted fault ``cut_guard_ring.patch`` leaves the p+ ring and its contacts out of the middle of the bottom side, while the shield ring stays whole. On the patched copy, drc and lvs of ``signoff run`` both passed for the guard ring and its pair, and the ring rule read 0 guard loops and failed, so ``guard_ring_closed`` catches the cut and no other check does.

Gate driver
-----------

The gate driver gives a trombone bit its two complementary gate levels from VDD. It is two CMOS inverters in series, each an sg13_lv_nmos and an sg13_lv_pmos device of minimum length. The first inverter drives YB, the opposite of A, and the second drives Y, equal to A, so one input sets both levels. In the line, one output feeds the gates of the switches that are on while the bit is high and the other feeds those that are on while it is low, each gate through the switch's own rppd resistor. The NMOS bodies sit on a substrate tap at VSS and the PMOS bodies on an NWell tap at VDD.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - A
     - input
     - Metal1
     - the bit's level, a pad beside the first gate's contact
   * - YB
     - output
     - Metal1
     - NOT A, the bar from the first inverter's drains to the second gate
   * - Y
     - output
     - Metal1
     - equal to A, the second inverter's drain strip
   * - VDD
     - power
     - Metal1
     - rail over the NWell tap along the top of the cell
   * - VSS
     - ground
     - Metal1
     - rail over the substrate tap along the bottom of the cell

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Default
     - Drawable range
   * - ``nmos_width_nm``, gate width of each NMOS
     - 1000
     - 300 to 10000 on the 5 nm grid
   * - ``pmos_width_nm``, gate width of each PMOS
     - 2000
     - 300 to 10000 on the 5 nm grid

Both devices have one finger of 0.13 um. The defaults are the inverter that the topology study drove the switches' gates with (``inverter_nmos_um`` and ``inverter_pmos_um`` in study/line.toml), and ``tests/line_parameters.rs`` holds the two equal. A parameter outside its range is refused with an error that names it, and the ``suwline`` command then writes no file.

Layout
~~~~~~

The two inverters stand side by side, each an NMOS Activ below a PMOS Activ with one GatPoly line across both. The PMOS Activ sits 0.62 um above the NMOS Activ, the NWell's enclosure of the PMOS and its space to the NMOS, and each gate is contacted in that gap. The sources run straight down into the VSS rail and up into the VDD rail, and each inverter's two drains are joined by one Metal1 strip across the gap. The YB bar runs in the gap from the first inverter's drain strip to the second gate's contact, over the second inverter's sources, which do not enter the gap. The default cell is 2.66 um wide and 5.15 um tall.

The rails and the NWell run across the whole width of the cell, so two cells that abut share them. Each cell keeps its devices 0.335 um back from its sides, so that the PMOS pSD of two neighbours keep the 0.31 um of pSD.b. The tap Activ stops short of the sides, 0.185 um at the substrate tap and 0.24 um at the NWell tap, so that neighbouring taps keep Act.b and the NWell encloses its tap. Every rule that the generator draws against is in ``src/tech.rs`` under the kit's name, and ``tests/kit.rs`` holds each to the kit's rule values. In a run outside CI, signoff's drc and lvs passed on cells of 0.3 um and of 10 um in both devices, and of 2.345 um and 7.655 um, each alone and in a pair.

Logic
~~~~~

The gate driver is the one primitive with a logic function, so signoff's logic check judges it and no bench stands in. Each cell has a Verilog model of the project's own, not generated. ``views/verilog/gate_driver.v`` gives YB = ~A and Y = A, and ``views/verilog/gate_driver_pair.v`` instantiates it twice. The check extracts the cell, steps its inputs through their levels with VDD and VSS at the corner's supply, and holds each output within 10 % of its rail to the model, at all three corners. It passed on 24 steps of each output of the driver and 48 of each output of the pair. A model with Y = ~A, tried once outside CI, failed at every corner, so the check reads the drawn transistors.

Figures
~~~~~~~

The gate driver bench loads each output with the switch gates of a whole bit, four series switches of 100 um and four arm shunt switches of 25 um, each gate behind its own 12 kohm rppd. The loads are the signed-off switch_w100 and switch_w25 cells, which ``make`` extracts once with ``signoff extract signoff/primitives.toml switch_w100 switch_w25`` into build/extracted. Their A and B sit at 0 V, as in the line. In the study's netlist each output drives half of these, two switches of each width, so the figures hold for one bit with margin.

The deck ``benches/gate_driver.sp`` first sweeps A to 0 V and to VDD for the levels. A transient then gives A a rising edge at 5 ns and a falling edge at 65 ns, each 100 ps long. ``benches/gate_driver.py`` runs the deck as signoff's command for the cell, and ``benches/gate_driver_post.py`` reads the same data files from a run folder that you give it.

.. list-table:: Bench figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``high_drop_mv``
     - the largest drop below VDD of a high output or of any switch gate it drives, at both levels of A
   * - ``low_rise_mv``
     - the largest rise above 0 V of a low output or of any switch gate it drives, at both levels of A
   * - ``settle_ns``
     - the largest of the four settling times below
   * - ``settle_y_rise_ns``, ``settle_y_fall_ns``
     - the time from A's 50 % point until the last of Y's eight switch gates stays within 10 mV of its DC level, after A rises and after it falls
   * - ``settle_yb_fall_ns``, ``settle_yb_rise_ns``
     - the same for YB's gates

A gate that is still outside the band at the next edge reads the 60 ns to that edge, the least it needs. A gate that does not start half a swing away from its final level has not switched, and the post-script stops with an error.

The table gives the extracted driver from ``signoff run signoff/primitives.toml``, read from ``build/signoff/primitives/spec/values.csv``, and each corner's settling times from ``signoff sim signoff/primitives.toml gate_driver --corner CORNER``.

.. list-table:: Extracted gate driver with a bit's switch gates on each output
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row
   * - Drop of a high level below VDD
     - 0.058 mV
     - 0.014 mV
     - 0.224 mV
     - at most 5 mV
   * - Rise of a low level above 0 V
     - 0.0001 mV
     - 0.0008 mV
     - 0.0001 mV
     - at most 5 mV
   * - Y's gates after A rises
     - 13.04 ns
     - 16.08 ns
     - 11.02 ns
     -
   * - Y's gates after A falls
     - 10.19 ns
     - 12.99 ns
     - 8.68 ns
     -
   * - YB's gates after A rises
     - 8.85 ns
     - 10.52 ns
     - 8.03 ns
     -
   * - YB's gates after A falls
     - 11.94 ns
     - 13.80 ns
     - 10.46 ns
     -
   * - Settling, the worst
     - 13.04 ns
     - 16.08 ns
     - 11.02 ns
     - at most 20 ns

The levels sit within a fraction of a millivolt of the rails, because the gates draw no current but the kit's gate leakage. At tt a 100 um gate sits 58 uV below VDD, of which the driver's output accounts for 17 uV and the few nA of gate current through the 12 kohm rppd for the rest. The bench's ``as_printed`` tells signoff that these small figures are in mV. Y settles last after A rises, because its PMOS pulls up more slowly than the NMOS pulls down and Y starts only once YB has fallen far enough to turn the second inverter over.

The schematic driver with the same extracted loads, from ``signoff sim signoff/primitives.toml gate_driver --schematic``, settles in 13.00, 16.05 and 10.98 ns, within 0.04 ns of the extracted driver. The switch gates and their resistors set the time, not the driver's wiring.

Hand estimate
~~~~~~~~~~~~~

Each gate is its rppd into its capacitance, and all eight hang on the output behind the driver's resistance. One Elmore time constant of a 100 um gate is then R_drv C_all + R_g C_g, and it settles to 10 mV after about that times ln(VDD / 10 mV). The element values come from small-signal runs of the extracted cells outside CI: the gate capacitance as Im(Y)/w from CTRL at 1 MHz with CTRL at VDD, and Y's pull-up resistance with Y held 50 mV below VDD. The gate resistance is the switch's own figure at each corner.

.. list-table:: Settling of Y's gates after A rises, by hand
   :header-rows: 1

   * - Value
     - tt
     - slow_hot
     - fast_cold
   * - Y's pull-up resistance near VDD
     - 1.08 kohm
     - 1.61 kohm
     - 0.71 kohm
   * - Gate capacitance of a 100 um and a 25 um switch
     - 155 and 41 fF
     - 149 and 39 fF
     - 161 and 43 fF
   * - All eight gates
     - 785 fF
     - 752 fF
     - 816 fF
   * - Gate resistance
     - 11.8 kohm
     - 13.2 kohm
     - 10.5 kohm
   * - Time constant
     - 2.68 ns
     - 3.17 ns
     - 2.27 ns
   * - ln(VDD / 10 mV)
     - 4.79
     - 4.68
     - 4.88
   * - Estimate
     - 12.8 ns
     - 14.9 ns
     - 11.1 ns
   * - Bench, extracted
     - 13.0 ns
     - 16.1 ns
     - 11.0 ns

The estimate lies within 8 % of the bench at every corner. It reads low at slow_hot, where the second pole and the PMOS's higher resistance away from VDD count most.

Rows
~~~~

The specification has no row for the gate driver, so its rows are datasheet rows, each set from the circuit and not from a run.

.. list-table::
   :header-rows: 1

   * - Row
     - Bound
     - Why it is there
   * - gate_driver_high_drop
     - at most 5 mV
     - a 10 % step of VDD raises a 100 um switch's on resistance by 21 % at slow_hot, about 0.2 % a millivolt, so 5 mV costs about 1 %
   * - gate_driver_low_rise
     - at most 5 mV
     - an off switch starts to conduct under a negative swing of about 0.45 V, of which 5 mV is about 1 %
   * - gate_driver_settle
     - at most 20 ns
     - the hand estimate at slow_hot, 14.9 ns, with a third more for the second pole and the driver's resistance away from its rail

Both level rows are half of the 10 mV band that the settling row counts as settled. The pair carries the same three rows for each half.

The bench's method is tested in ``tests/python/test_gate_driver_bench.py`` on an ideal stand-in: switches and resistors for the driver and an RC for every switch gate (``tests/cases/gate_driver_stand_in.sp``). The test solves the stand-in's two-mode RC network exactly, and the bench's settling times agree with it within 0.03 % for pull-ups and pull-downs of 1 to 3.45 kohm, where the test allows 1 %. The worst is taken whichever output and edge is slowest, the levels are read at the gates as well as at the outputs, a gate that outlasts the window reads the window, and the pair's unequal halves come out in order in both arrangements. Stand-ins of 5.1 and 4.9 mV and of 20.47 and 19.57 ns fall either side of the rows. Missing, empty, truncated, garbled and NaN data files, wrong headers, a missing input level, an input that does not switch, a gate that does not switch and a time that runs backwards make the post-script fail.

Crossings
~~~~~~~~~

The bench was also run once at the four crossings, outside CI. The first two used ``signoff sim signoff/primitives.toml gate_driver`` with the options in the first column, and the last two ``signoff sim study/crossings.toml gate_driver``, whose corners set the passives opposite the transistors.

.. list-table:: Extracted gate driver at the crossings
   :header-rows: 1

   * - Options
     - Process, passives, supply, temperature
     - Drop of a high level
     - Rise of a low level
     - Settling
   * - ``--corner slow_hot --at temp=-40``
     - ss, wcs, 1.08 V, -40 C
     - 0.005 mV
     - 0.000 mV
     - 15.44 ns
   * - ``--corner fast_cold --at temp=125 --at vdd=1.08``
     - ff, bcs, 1.08 V, 125 C
     - 0.190 mV
     - 0.022 mV
     - 12.36 ns
   * - ``--corner slow_hot_bcs``
     - ss, bcs, 1.08 V, 125 C
     - 0.012 mV
     - 0.001 mV
     - 14.83 ns
   * - ``--corner fast_cold_wcs``
     - ff, wcs, 1.32 V, -40 C
     - 0.262 mV
     - 0.000 mV
     - 12.60 ns

Every row holds there, the settling with 4.6 ns to spare at the slowest crossing. The pair's halves read within 0.05 % of the driver at each crossing.

Gate driver pair
----------------

The pair places two gate drivers side by side so that they abut, which joins their VDD and VSS rails and their NWells. Its ports are A1, YB1 and Y1 of the left driver, A2, YB2 and Y2 of the right one, VDD and VSS, and its schematic instantiates the driver twice. The pair is 5.32 um wide.

The pair's bench ``benches/gate_driver_pair.sp`` loads each half as the single driver is loaded and drives A2 opposite to A1, so each half switches while the other switches the other way. Its levels take every combination of the two inputs. In the same runs each half settles within 0.05 % of the single driver, in 13.04 and 13.05 ns at tt, 16.08 and 16.09 ns at slow_hot and 11.02 ns at fast_cold, and its levels differ from the driver's by under 0.1 uV. The pair is held to the driver's rows, and signoff's logic check holds it to its own Verilog model.

Planted faults
--------------

signoff plants each patch of ``tests/faults`` in a copy of the project, rebuilds it, and runs the row that must catch it.

.. list-table::
   :header-rows: 1

   * - Patch
     - What it does
     - Row that catches it
   * - ``halved_gate_resistor.patch``
     - draws the switch's gate resistor for half its resistance
     - switch_gate_resistance
   * - ``closed_shield_frame.patch``
     - draws the shield's frame and tap without their cut
     - shield_loops
   * - ``spiral_sheet_resistance.patch``
     - takes TopMetal1's sheet resistance for the spiral's turns in the model
     - spiral_resistance
   * - ``wheeler_inductance.patch``
     - writes the modified Wheeler inductance on the spiral's instances in place of the drawn bars' sum
     - spiral_inductance
   * - ``cut_guard_ring.patch``
     - leaves the p+ ring and its contacts out of the middle of the guard ring's bottom side
     - guard_ring_closed, with 0 loops; drc and lvs pass on the cut ring
   * - ``halved_varactor_width.patch``
     - draws the varactor's fingers half as wide, 0.55 um
     - varactor_swing, with 23.0 to 25.9 fF

CI time
-------

``.ci/run`` prints the time of each step. A clean clone of 995c34b on two cores, with an empty HOME, took the times below. That release holds every primitive of this page with its pair, the line's nine spiral sizes, and six planted faults.

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - Install
     - 1 s
   * - Python environment (``make venv``)
     - 22 s
   * - Build (``make``), with the extraction of eleven spiral cells
     - 35 s
   * - Tests (``make test``)
     - 142 s
   * - Sign-off of the primitives
     - 132 s
   * - Total
     - 332 s

The plan's estimates of 4 minutes for install and build, 6 for the tests and 8 for the primitives' sign-off hold for this release.
