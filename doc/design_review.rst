Design review table
===================

This table answers the findings of the plan's design review, those of its second, third and fourth rounds, the cases of its second reading and the spiral model's finding. Each row names the test or run that answers it and its state. A row stays "not built yet" until the part that answers it exists, and the pending list in ``signoff/pending`` carries the same part.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 45 25

   * - No.
     - Finding
     - Test or run that answers it
     - State
   * - 1
     - Junction capacitance left out of the line
     - The topology study (doc/topology.rst) extracts every switch width with ``signoff extract`` and takes each junction's capacitance from the extracted cells. On the corrected spiral model the chosen candidate's junction node carries 195.0 fF at W = 100 um with arm shunt switches: the grounded budget of 145.0 fF and two spiral ends and two routes. Each junction is a constant-k section of 487.6 pH at 6 GHz. The earlier run on the previous model split the spread and found the six junctions carrying 2.97 ps of the worst state's 5.28 ps at tt; that split was not repeated.
     - Answered by the study at transistor level; the line's layout is not drawn yet
   * - 2
     - Match budget counted the series resistance alone
     - The sparam bench prints the worst S11 and S22 from 2 to 12 GHz over all sixteen states. ``test_limit_edges`` in ``tests/python/test_line_benches.py`` holds it to a series resistor's R/(100 + R) on the test line. On the corrected spiral model the chosen candidate's worst S11 and S22 are -21.2 and -13.3 dB, at fast_cold (doc/topology.rst). The split of the reflection at 2, 5 and 12 GHz into junctions, resistance and the fine section's swing was made on the previous model's sizes and was not repeated.
     - Answered by the study; the extracted line is not built yet (the line's rows in ``signoff/pending``)
   * - 3
     - The planted switch short did not fail the range row
     - The topology study shorted in turn the delay-arm entry switch of each bit, bit 2's through-arm entry switch and an arm shunt switch of the chosen candidate, and of the best plain-arm candidate, at every corner (doc/topology.rst, Faults). With arm shunt switches no single short fails the range row (60.4 to 84.0 ps), and every short fails the S21 spread row at every corner. On plain arms the bit 2 and bit 3 entry shorts fail the range row at every corner (45.9 to 54.4 ps) and the bit 1 short fails S11 (-1.9 dB). The fault entries against the extracted line come with the line.
     - Answered by the study; the line's faults are not built yet (the line's rows in ``signoff/pending``)
   * - 4
     - Fine range had almost no margin over the largest step
     - The fine bench prints margin_ps, the least fine range less the largest measured step, and its step search is held to hand-made tables in ``tests/python/test_line_benches.py``. In the topology study, twelve fine cells left too little margin at slow_hot, so the chosen line has fourteen. On the corrected spiral model they give 3.17, 2.20 and 3.85 ps at tt, slow_hot and fast_cold, and ``signoff sim study/topology.toml fine --corner tt --schematic --samples 40 -D candidate=shunted_w100_r300_f14`` gave 3.142 to 3.213 ps over 40 mismatch samples (sigma 0.016 ps).
     - Answered by the study; the extracted line is not built yet (the line's rows in ``signoff/pending``)
   * - 5
     - Own extraction gave routes no inductance
     - ``test_bar_against_rosas_closed_form`` in ``tests/python/test_inductance.py`` holds the split-filament integration of straight bars, a 100 um TopMetal2 route of 8 um width among them, to Rosa's closed form within 1 %. ``route_inductance`` in ``python/suwline/inductance.py`` gives routes their inductance, and the topology study now gives every spiral's routes their R, L and C (``test_route_by_hand`` in ``tests/python/test_topology.py``). The line's extraction, which must add the inductance to every route longer than 20 um, is not built yet.
     - Answered for the code; the line's extraction is not built yet (the line's rows in ``signoff/pending``)
   * - 6
     - slow_hot judged with 27 C metal resistance
     - Every resistor of the spiral model carries the kit's aluminium coefficients, tc1 = 0.00353 and tc2 = 0. ``test_resistance_rises_1_4_times_at_125_c`` in ``tests/python/test_spiral_model.py`` simulates the model at 27 and 125 C in ngspice and holds the ratio, 1.346, to 1.4 within 5 %. The spiral's own extraction leaves all its resistance in the model, so the signed-off spiral carries the coefficient too: its resistance reads 0.924 ohm at tt and 1.229 ohm at slow_hot.
     - Answered for the spiral and the bits, whose extraction gives every resistor its metal's coefficients and whose DC resistance at each corner's temperature the rows bit_11_hot_resistance and bit_22_hot_resistance hold to a hand sum within 0.3 % (doc/line.rst, Hot resistance); the line is not built yet
   * - 7
     - Off switches turn on at moderate swing
     - ``benches/iip3.sp`` runs at -20 and -10 dBm per tone and adds a -3 dBm run, whose IM3 slope it prints as onset_slope_db_per_db, and ``tests/python/test_iip3_bench.py`` holds the extrapolation to a known cubic within 0.5 dB. On the topology study's chosen candidate at tt, code 000, the IM3 slope from -10 to -3 dBm stays between 2.1 and 3.3 at every VTUNE point, so no off switch starts to conduct at two tones of -3 dBm there (doc/topology.rst).
     - Answered at tt in one state by the study; the other corners and the extracted line are open (the line's rows in ``signoff/pending``)
   * - 8
     - CI over 60 minutes with layout faults
     - ``.ci/run`` prints the time of each step. The times with the bits signed off are in doc/line.rst; the line's extraction is not built yet, so the plan's CI table keeps its estimates for the line.
     - Answered for the primitives, not built yet for the line

Findings of the second round
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 45 25

   * - No.
     - Finding
     - Test or run that answers it
     - State
   * - R1
     - The variation budget left out the path through the off switches
     - The topology study runs every width and shunt with and without arm shunt switches at every corner (doc/topology.rst). With junction shunts, the worst corner reads 9.2 to 11.7 % on plain arms and 8.6 to 12.0 % on shunted arms at W = 100 um, so the arm shunt switches buy no variation there. At W = 125 um they bring it from 13.3 to 14.9 % down to 9.9 to 12.4 %, and at W = 150 um from 20.5 to 21.6 % down to 13.4 to 14.4 %. For the chosen candidate, the behavioural model puts the path into the unused arms at 0.14 ps of the worst state's spread at tt.
     - Answered by the study
   * - R2
     - The model re-sized its inductors per corner and per fine state
     - Every inductor of a study candidate is an instance of the spiral model, sized once by its model inductance at 6 GHz through ``suwline spiral`` and held at every corner and fine state, with a route at each end (``spiral_at_6ghz`` and ``half_link`` in python/suwline/topology.py).
     - Answered by the study
   * - R3
     - The junction shunts move the wrong way at both corners
     - The shunts are the kit's rppd in every run, sized at slow_hot, where the kit's rppd reads 1.097 times its typical value (0.912 at fast_cold, from ``shunt_factor``). On the corrected spiral model the chosen candidate's worst S11 is -21.4, -21.2 and -21.2 dB at tt, slow_hot and fast_cold.
     - Answered by the study
   * - R4
     - The supply budget understated the on-resistance shift
     - ``benches/supply.sp`` steps VDD 10 % down and up in all sixteen states. ``signoff sim study/topology.toml supply --schematic -D candidate=shunted_w100_r300_f14`` gave 0.16, 0.40 and 0.10 ps at tt, slow_hot and fast_cold, against at most 1 ps, on the previous spiral model; it was not rerun on the corrected one. The largest lie in 001 fine low at tt, 101 fine low at slow_hot and 101 fine high at fast_cold, each with the supply 10 % down, as the plan's 0.26 ps in 101 at fine low led it to expect.
     - Answered by the study; the extracted line is not built yet
   * - R5
     - The fault list gave the wrong outcomes for the revised design
     - The study's fault table (doc/topology.rst) confirms the revised list for arm shunt switches: no short fails the range row. On the previous spiral model at every corner, the S21 spread row caught every short, the variation row missed the bit 2 short at slow_hot (10.9 %), where the plan's model expected it to fail everywhere, and the halved varactor failed the fine cover row (-0.72 to -1.57 ps). On the corrected model at tt, the shorts keep 64.6 to 77.6 ps of range, every short fails the spread row by 7.9 to 51.7 dB of spread, and the halved varactor fails fine cover at -1.08 ps.
     - Answered by the study; the [[fault]] entries against the extracted line wait for the line

Findings of the third round
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 45 25

   * - No.
     - Finding
     - Test or run that answers it
     - State
   * - T1
     - The CI budget had no line for the iip3 and pulse benches
     - Failing case: the iip3 bench's 27 transients take about 8 CPU-minutes each on the line, so the whole sweep at three corners would take about 324 minutes on two cores. The short forms of the iip3 and pulse benches, and their timing in the CI table, come with the fine section.
     - Not built yet (the line's rows in ``signoff/pending``)
   * - T2
     - One shorted switch cannot be drawn in a cell that two bits share
     - Failing case: a strap in switch_w100 shorts all twelve series switches, and one in trombone_bit_22 shorts a switch in bits 2 and 3 at once. The bits' extraction stitches each switch in from the signed-off cell and counts the switches whose A and B lie on one net. ``tests/python/test_bit_faults.py`` plants ``shorted_delay_entry.patch`` in a copy of the generator, extracts trombone_bit_22 and counts exactly one, XSDA (doc/line.rst, Faults). The line's fault, which gives bit 2 a renamed copy of the bit, comes with the line.
     - Answered for the bit; the line's fault is not built yet (``ttd:spec:*``)
   * - T3
     - The switch-short miss would block every release
     - Failing case: with arm shunt switches no single short fails the range row. The study's shorts on the corrected spiral model at tt keep 64.6 to 77.6 ps, against 60.4 to 84.0 ps at every corner on the previous model, and every short fails the S21 spread row (doc/topology.rst, Faults). The locked pending row ``ttd:faults:switch_short_range`` carries the range entry; the [[fault]] entries against the extracted line come with the line.
     - Answered by the study; the line's faults are not built yet
   * - T4
     - Spirals and routes couple by several per cent, and the extraction carried none of it
     - Failing case: at 15 um of clearance side neighbours couple by 2.8 to 4.0 %, and the study's ideal 15.3 pH route allowance was a third to a half of the routes that the floorplan implies. The study now sizes every section with a route of 32 to 41 um at each spiral end, with its R, L and C, at the lengths that 30 um of clearance and 20 um right-angle legs give (doc/topology.rst, Routes). The bits' own extraction computes the mutual inductance of every pair of spirals and routes within two pitches and writes it as K lines in the coupled form, which ``tests/python/test_extraction_line.py`` holds to a filament integration within 2 % (0.7 to 1.6 % on its two spirals and a route). signoff's pex refuses inductors and K lines, so the netlist that signoff judges couples nothing; the bits' benches run on the coupled form too (doc/line.rst, Own extraction).
     - Answered for the bits on the coupled form; open in signoff's netlist (``ttd:pex:coupling``, a 'tool:' row)
   * - T5
     - Minor findings
     - The junction is sized with the off switch's A-to-B capacitance grounded: 145.0 fF of budget and 195.0 fF with the spiral ends and routes, 487.6 pH at 6 GHz (``test_junction_by_hand``). The chosen candidate has 34 spirals (study/line.toml [chosen]). With route resistance in the study the S21 spread at slow_hot reads 2.53 dB, 0.47 dB inside its row, after the delay arms took a 12 um trace. The bits' own rows are set from the budget (doc/line.rst, Bench and rows).
     - Answered; the bits' match and spread rows are not met yet (``ttd:spec:bit_*``)

Findings of the fourth round
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 45 25

   * - No.
     - Finding
     - Test or run that answers it
     - State
   * - V0
     - The kit's KLayout LVS deck does not see the switch's rppd
     - Failing case: the deck extracted the switch as ``M A CTRL B VSS sg13_lv_nmos W=150u``, its gate resistor a poly wire, because the body carried no PolyRes. Every rppd is now drawn by ``Rppd::draw`` (``src/primitives/rppd.rs``) with its body on PolyRes. The deck, run outside CI in its extraction mode, reads the switch as the transistor and ``rppd w=0.5u l=23.085u`` from CTRL to the gate, and its pair as two of each (doc/primitives.rst, The rppd resistor). ``tests/python/test_rppd_layers.py`` holds PolyRes equal to every resistor body in every built cell and fails on copies without it. ``signoff run signoff/primitives.toml`` passed with the switch's rows unchanged. The ring rule takes an rppd as the deck defines it. ``signoff run signoff/ttd.toml`` passes the bits' LVS through the deck: 28 and 32 devices and 5 ports match (doc/line.rst). The fine cell's comes with the fine cell.
     - Answered for the switch, its pair and the bits; the fine cell is not built yet (``ttd:spec:*``)
   * - V1
     - The iip3 short form alone passed the CI budget
     - The short form with one tone level, tones 500 MHz apart and three VTUNE points comes with the line's mismatch, pulse and intercept benches, timed on a clean clone.
     - Not built yet (the line's rows in ``signoff/pending``)
   * - V2
     - The switch-short range miss would keep any release run from passing
     - The release is cut when its only open rows are rows out of reach, each named in the release notes. The [[fault]] entries on the extracted line come with the line.
     - Not built yet (the line's rows in ``signoff/pending``)
   * - V3
     - The calibration table had no bench behind it
     - The fine sweep bench and the table's generator with its tests come with the datasheet.
     - Not built yet (the line's rows in ``signoff/pending``)
   * - V4
     - The third spread lever broke the reflection budget
     - Any equaliser is a matched loss and is recorded with S11, S22 and spread at three corners; none is drawn yet. The bits' rows are set at shares of the specification's rows taken from the budgets, each with its reason in signoff/ttd.toml (doc/line.rst, Bench and rows).
     - Answered for the bits' rows; no equaliser is drawn
   * - V5
     - Committed Touchstone files would go stale unseen
     - ``make datasheet`` writes them into build/touchstone from a named run, with a test that reads one back against the bench's group delay. It comes with the datasheet.
     - Not built yet (the line's rows in ``signoff/pending``)
   * - V6
     - Minor findings
     - The plan's text on the fine section's reflection and the junction's 9.3 ps delay is corrected. The datasheet's generator copies each run's values into a folder of its own, and comes with the datasheet.
     - Not built yet (the line's rows in ``signoff/pending``)

The spiral model's finding
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 50 25

   * - Finding
     - Test or run that answers it
     - State
   * - The spiral model's inductance read 15.6 to 16.0 % above the drawn spiral. Failing case: the two-turn spiral of 8 um trace and 65 um outer side, 268.6 pH in the model against 231.9 pH by the partial sum of its drawing.
     - The model now takes ``ldc``, Greenhouse's sum of Grover's closed forms over the generator's own bars with the leads and jog (``src/partial.rs``), and the spiral bench holds it to a split-filament integration of the GDS. The 65 um drawing reads 235.8 pH in the closed form and 232.7 pH in the integration (``test_plan_spiral_of_65_um``). ``signoff run signoff/primitives.toml`` meets spiral_inductance and spiral_pair_inductance at every corner, 0.76 to 1.08 %, and every one of the line's nine spiral sizes meets its own inductance row, 0.37 to 2.05 %. ``test_closed_form_against_the_integration_at_every_built_size`` holds the two within 3 % at every built size, 2.31 % at worst. The planted ``wheeler_inductance.patch`` puts the old expression back on the instances and fails the row. The study reran the chosen candidate on the corrected model and sized its delay arms to steps of 10.96, 22.03 and 22.01 ps at tt. The check against a published spiral with its published inductance is not done, because no published table with the full drawn geometry was found.
     - Answered, except the published spiral

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 45 25

   * - No.
     - Case
     - Test or run that answers it
     - State
   * - 1
     - The code table gave 011 as 33 ps
     - ``python/suwline/codes.py`` lists the eight codes once, and ``tests/python/test_codes.py`` holds each to the sum of its bits (011 is 44 ps, 110 and 101 are 33 ps). The sparam bench prints code_error_ps, the largest deviation of a code's 6 GHz delay over code 000 at the same fine end from that table. ``test_code_table_swapped`` reads a line whose 011 gives 33 ps as 11 ps off, ``test_code_error_by_hand`` holds the figure to a hand-made table in both orders, and the test line with a 13 ps bit 1 reads 2.10 ps against 2.08 ps by hand. The row that judges code_error_ps is written with the line's configuration.
     - Measurement answered; the row waits for the line (the line's rows in ``signoff/pending``)
   * - 2
     - The extracted line keeps its spiral resistance at room temperature when hot
     - The bits' own extraction gives every metal resistor the metal's temperature coefficients, the switches' wiring included, and ``benches/hot_resistance.py`` holds each bit's IN-to-OUT resistance at every corner's temperature to a hand sum, 0.085 % at worst against a 0.3 % row (doc/line.rst, Hot resistance). The line's extraction is not built yet.
     - Answered for the bits; the line is not built yet (the line's rows in ``signoff/pending``)
   * - 3
     - The intercept is judged only at the two VTUNE ends
     - ``benches/iip3.sp`` sweeps VTUNE from 0.2 to 0.5 V in 50 mV steps and takes both ends, and ``benches/iip3_post.py`` prints the lowest intercept with both end values (doc/benches.rst). The extracted varactor's threshold region lies between about 0.2 and 0.45 V over the corners and crossings (doc/primitives.rst). ``tests/python/test_iip3_bench.py`` holds the extrapolation to a known cubic within 0.5 dB, and a cubic whose coefficient depends on VTUNE reads its lowest intercept inside the sweep, not at an end. On the topology study's chosen candidate at tt, code 000, the intercept read at -20 dBm is lowest at 0.25 V, 12.9 dBm, against 26.8 and 25.8 dBm at the two ends, but the post-script calls it undecided because the line is not a clean cubic there (doc/topology.rst).
     - Bench built and tested on stand-ins; the line's intercept waits for the line (the line's rows in ``signoff/pending``)

The hot-metal gap on the switch
-------------------------------

signoff extracts the switch with Magic, whose wiring resistors carry no temperature coefficient, so the slow_hot run simulates 125 C transistors with 27 C wiring. The run below scaled every wiring resistor of the extracted switch by 1.4, the plan's factor for the metals at 125 C, and simulated the switch bench at slow_hot.

.. list-table::
   :header-rows: 1

   * - Wiring
     - On resistance at slow_hot
   * - As extracted (27 C values)
     - 6.91 ohm
   * - Scaled by 1.4
     - 7.21 ohm

The run used signoff's own slow_hot deck and extracted netlist from ``signoff sim signoff/primitives.toml switch --corner slow_hot``, with the ``Rw`` lines of the netlist scaled. The switch's on-resistance row is set above the scaled figure, so the gap does not hide a miss of that row. Inside the bits the switch is stitched in from this netlist with its resistors' coefficients added, which closes the gap there (doc/line.rst).

The varactor curve behind case 3
--------------------------------

The varactor is not built yet, so the case was checked on one varactor node alone: sg13_lv_nmos w = 15 um in 15 fingers, l = 0.3 um, drain and source on the line at 0 V, the gate swept from 0 V to VDD in 10 mV steps, and the capacitance read as Im(Y)/w of the line port at 1 GHz. This size swings the node by 48.7 fF at tt, close to the plan's 48 fF. The run was made outside the repository, and its deck is not committed because the cell it stands for does not exist yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Change from 0 V to VDD
     - Share in the steepest 0.2 V
     - Steepest slope
   * - tt, 27 C
     - 48.7 fF
     - 64 %, from 0.25 to 0.45 V
     - 212 fF/V at 0.33 V
   * - ff, -40 C
     - 51.5 fF
     - 70 %, from 0.24 to 0.44 V
     - 273 fF/V at 0.31 V
   * - ss, 125 C
     - 45.8 fF
     - 57 %, from 0.23 to 0.43 V
     - 161 fF/V at 0.31 V

The case holds. About two thirds of the change falls in 0.2 V around the threshold, where the slope is five times its average over the sweep, and the curve is steepest at -40 C. The cold temperature causes this, not the fast process: tt at -40 C peaks at 267 fF/V. The iip3 bench must therefore visit this region, as its pending row says.
