Line benches
============

The sparam and fine benches measure the delay line as a two-port through its ports. They carry most rows of the line's specification: the range, the delay variation, the input and output match and the S21 spread come from the sparam bench, and the fine cover from the fine bench. Each bench is an ngspice deck in ``benches/`` with a Python post-script beside it. signoff runs them on the line's extracted netlist once ``signoff/ttd.toml`` holds the line. Until the line is built, you run them on the test line described below, which the Python tests do.

Connecting the line
-------------------

Both decks instantiate a subcircuit named ``ttd`` by its ports, in this order, and drive it as follows.

.. list-table:: Ports and drive
   :header-rows: 1

   * - Port
     - Drive in the decks
   * - IN
     - port 1 of the S-parameter analysis, 50 ohm at 0 V DC
   * - OUT
     - port 2, 50 ohm at 0 V DC
   * - B1, B2, B3
     - 0 V or the corner's VDD, by state
   * - VTUNE
     - 0 V at fine low, the corner's VDD at fine high
   * - VDD
     - the corner's supply
   * - VSS
     - ground, node 0

States
------

A state is a coarse code B1 B2 B3 and a fine end. The decks step through all sixteen states with ``alterparam`` and ``reset`` in one ngspice process, so a mismatch sample keeps its devices across the states. Each state writes one data file, ``sparam_B1B2B3_F.data`` or ``fine_B1B2B3_F.data``, where F is 0 at fine low and 1 at fine high.

The coarse delay of each code comes from ``python/suwline/codes.py``. B1 steps 11 ps and B2 and B3 step 22 ps each, so the table is 000 at 0 ps, 100 at 11 ps, 010 and 001 at 22 ps, 110 and 101 at 33 ps, 011 at 44 ps and 111 at 55 ps.

The sparam bench
----------------

The deck runs ``sp lin 1201 1e9 13e9``, a 10 MHz grid that holds 2, 6, 10 and 12 GHz as points. ``benches/sparam_post.py`` reads the sixteen data files and prints the figures below. The group delay is minus the derivative of the unwrapped S21 phase over angular frequency, taken as a central difference on the grid.

.. list-table:: Figures of the sparam bench
   :header-rows: 1

   * - Figure
     - Definition
     - Specification row
   * - range_ps
     - the longest less the shortest group delay at 6 GHz over the sixteen states
     - range, at least 55 ps
   * - variation_pct
     - the largest spread of one state's group delay from 2 to 12 GHz, as a share of range_ps
     - variation, at most 15 %
   * - s11_db, s22_db
     - the largest S11 and S22 from 2 to 12 GHz in any state
     - s11 and s22, at most -10 dB
   * - spread_db
     - the largest less the smallest S21 at 10 GHz over the sixteen states
     - s21_spread, at most 3 dB
   * - code_error_ps
     - the largest deviation, over every code and both fine ends, of a code's delay over code 000 at the same fine end from the code table
     - none yet, see below
   * - loss_db
     - the largest insertion loss at 10 GHz in any state, for the datasheet
     - none

The post-script also writes one Touchstone file per state, ``sparam_B1B2B3_low.s2p`` and ``sparam_B1B2B3_high.s2p``, into the run folder, or into the folder that ``--touchstone`` names. Each holds the 1201 points in Hz with S11, S21, S12 and S22 as real and imaginary parts at 50 ohm.

The code table has no row in the locked specification. Case 1 of the plan's second reading asks the sparam bench to hold each code's measured delay to the table, so that a wrong table cannot reach the datasheet. The bench prints code_error_ps for that, and its row is written into ``signoff/ttd.toml`` with the line. Half the table's smallest step, 5.5 ps, is the natural bound, because a code within it cannot be read as its neighbour. The row stays on the pending list as ``ttd:spec:code_table`` until then.

The fine bench
--------------

The deck runs ``sp lin 3 5.99e9 6.01e9``, the sparam bench's three points around 6 GHz, so both benches read the same delay at 6 GHz. ``benches/fine_post.py`` prints these figures.

.. list-table:: Figures of the fine bench
   :header-rows: 1

   * - Figure
     - Definition
     - Specification row
   * - margin_ps
     - fine_range_ps less step_ps
     - fine_cover, at least 0 ps, and fine_cover_mc in 40 mismatch samples
   * - fine_range_ps
     - the smallest fine range over the eight codes, each the size of its change from fine low to fine high
     - none
   * - step_ps
     - the largest measured delay step between adjacent coarse stages at the same fine end
     - none

The largest step is always measured and never taken as 11 ps. The stages are 0, 11, 22, 33, 44 and 55 ps. Where a stage has two codes (010 and 001, and 110 and 101), every code of it is stepped to and from every code of the stages beside it. The step therefore holds whichever code the beam table uses for a stage. A fine range is the size of the change, so a line whose delay falls as VTUNE rises gives the same figures.

Refused data
------------

Both post-scripts compute every figure before they print any. They stop with an error that names the file and line, and print no figure, when a state's file is missing or empty, when its header names other columns, when it holds fewer or more rows than the deck's sweep, when a row has too few columns, when a value is not a number or not finite, and when a point lies off the deck's grid. The sparam post-script also refuses a line whose delay at 6 GHz is the same in every state, because the variation would then have no range to be a share of, and a grid so coarse that the S21 phase moves by more than a quarter turn between two points.

Running the benches
-------------------

Once ``signoff/ttd.toml`` holds the line, ``signoff sim signoff/ttd.toml sparam --corner tt`` prints what the bench prints. Outside signoff, put a header with ``.param vdd=1.2`` and the line's netlist in front of the deck, run ``ngspice -b`` in a folder of its own, and give the post-script that folder::

    python3 benches/sparam_post.py RUN_FOLDER
    python3 benches/fine_post.py RUN_FOLDER

The decks were run once under signoff, outside the repository, on a scratch configuration that took the nominal test line as the schematic of ``ttd``. ``signoff sim ... sparam --corner tt --schematic`` and ``signoff sim ... fine --corner slow_hot --schematic`` printed the same figures as the tests below. signoff reported the 40 mismatch samples of the fine bench as not measured, because the test line's ideal elements have no mismatch.

The test line
-------------

``tests/cases/test_line.sp`` is a subcircuit ``ttd`` of ideal inductors and capacitors with the line's ports. It is used only by the tests and never signed off. Every piece is built from pi cells at 50 ohm, so the delay of each piece follows from the design equations (doc/equations.rst).

.. list-table:: Pieces of the test line
   :header-rows: 1

   * - Piece
     - Cells
     - Values
   * - lead before, between and after the bits
     - 1 each, 4 in all
     - 2.75 ps, 137.5 pH and 55 fF per node
   * - bit 1
     - through arm of none, delay arm of 4
     - step1_ps / 4 per cell, and a series loss resistor in the delay arm
   * - bits 2 and 3
     - through arm of none, delay arm of 8
     - step2_ps / 8 and step3_ps / 8 per cell
   * - fine section
     - 12
     - fine_ph per cell, fine_low_ff per node at VTUNE low and fine_high_ff at VTUNE high
   * - series resistors
     - none
     - input_ohm at IN and output_ohm at OUT

The switches are conductances of 1 mohm on and 1 Tohm off in B sources, selected at half the supply. ngspice 45's sp analysis left its own switch element off whatever its control voltage, so the test line does not use it. The unused arm of a bit is grounded at both ends, as the plan's arm shunt switches do. Each file ``tests/cases/line_*.sp`` holds one set of values, and the tests put it after the test line.

.. list-table:: Test line files
   :header-rows: 1

   * - File
     - Values
   * - line_nominal.sp
     - bits of 11, 22 and 22 ps, and the plan's fine section of 250 pH swinging 80 to 128 fF per node
   * - line_exchanged.sp
     - the nominal line with the fine ends exchanged
   * - line_matched.sp
     - the nominal bits, with a fine section of twelve 2.75 ps cells at 50 ohm that does not swing
   * - line_bit1_long.sp
     - the nominal line with a bit 1 of 13 ps
   * - line_input_past.sp, line_input_inside.sp, line_output_past.sp
     - the matched line with 47.84 or 44.72 ohm in series at IN, or 47.84 ohm at OUT
   * - line_arm_loss.sp, line_spread_past.sp, line_spread_inside.sp
     - the matched line with 10, 42.89 or 39.64 ohm in bit 1's delay arm
   * - line_range_past.sp, line_range_inside.sp
     - the matched line with its bits scaled for a range of 54.8 or 55.2 ps
   * - line_variation_past.sp, line_variation_inside.sp
     - the nominal bits with a fine section fixed at 177.20 or 175.41 fF per node
   * - line_fine_short.sp, line_fine_over.sp
     - the nominal line with a bit 3 of 26.0133 or 25.6156 ps

The hand calculation
~~~~~~~~~~~~~~~~~~~~

``HandLine`` in ``tests/python/test_line_benches.py`` works every figure of a file from the design equations. A matched piece delays by its cells' Bloch delay, tau / sqrt(1 - (w/wc)^2) each. The fine section is a mismatched uniform section between 50 ohm, from ``section_s_parameters`` and ``section_group_delay``. A series resistor R reflects R/(100 + R) towards either port and passes 100/(100 + R). The largest step is worked from the three bits' own delays d1, d2 and d3 as the largest of d1, max(d2, d3) - d1 and d1 + abs(d2 - d3). Each bench figure must agree with its hand value within 2 %. Where the figure is small beside what it stands for, the 2 % is taken of the specification's limit (15 % variation, 3 dB spread, the 0.316 reflection of -10 dB), of 11 ps for the code error, or of the fine range or step for the margin.

.. list-table:: Nominal test line, bench against hand
   :header-rows: 1

   * - Figure
     - Bench
     - Hand
   * - range_ps
     - 69.930
     - 69.922
   * - variation_pct
     - 2.949
     - 2.999
   * - s11_db
     - -18.33
     - -18.36
   * - s22_db
     - -18.33
     - -18.36
   * - spread_db
     - 0.041
     - 0.038
   * - code_error_ps
     - 0.086
     - 0.074
   * - margin_ps
     - 3.811
     - 3.833
   * - fine_range_ps
     - 14.832
     - 14.848
   * - step_ps
     - 11.021
     - 11.015

The test line of sixteen matched cells, state 000 of line_matched.sp, gives 44.059 ps at 6 GHz from the sparam bench and 44.059 ps as sixteen Bloch delays. With the fine ends exchanged, the range and the fine figures agree with the nominal line's within 0.001 ps.

Lines at a limit
~~~~~~~~~~~~~~~~

Each pair of files puts one figure just past its specification limit and just inside it. The bench must print the figure on the failing side for the first and on the passing side for the second.

.. list-table:: Figures at a limit
   :header-rows: 1

   * - File
     - Figure
     - Bench
     - Limit
   * - line_input_past.sp
     - s11_db
     - -9.738
     - at most -10
   * - line_input_inside.sp
     - s11_db
     - -10.133
     - at most -10
   * - line_output_past.sp
     - s22_db
     - -9.738
     - at most -10
   * - line_spread_past.sp
     - spread_db
     - 3.092
     - at most 3
   * - line_spread_inside.sp
     - spread_db
     - 2.892
     - at most 3
   * - line_range_past.sp
     - range_ps
     - 54.800
     - at least 55
   * - line_range_inside.sp
     - range_ps
     - 55.200
     - at least 55
   * - line_variation_past.sp
     - variation_pct
     - 15.506
     - at most 15
   * - line_variation_inside.sp
     - variation_pct
     - 14.898
     - at most 15
   * - line_fine_short.sp
     - margin_ps
     - -0.232
     - at least 0
   * - line_fine_over.sp
     - margin_ps
     - 0.169
     - at least 0

The figures of both tables come from ``python -m pytest -c tests/python/pytest.ini tests/python/test_line_benches.py``, which prints each one as it runs. The same file tests the step search on a hand-made table of stage delays given in both orders, the code error of a table with 011 at 33 ps, a state missing from a table, and each kind of broken data file listed above.

What has not been run
---------------------

The benches have not yet run on a transistor-level or extracted line, because the line is not built. The topology study runs them on its candidate netlists at every corner.
