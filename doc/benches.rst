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

The deck runs ``sp lin 1201 1e9 13e9``, a 10 MHz grid that holds 2, 6, 10 and 12 GHz as points. ``benches/sparam_post.py`` reads the sixteen data files, holds each state as a scikit-rf two-port at 50 ohm, and prints the figures below. The group delay is minus the derivative of the unwrapped S21 phase over angular frequency, taken as a central difference on the grid, and scikit-rf computes it and the figures in dB.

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

The post-script also writes one Touchstone file per state, ``sparam_B1B2B3_low.s2p`` and ``sparam_B1B2B3_high.s2p``, into the run folder, or into the folder that ``--touchstone`` names. scikit-rf writes them. Each holds the 1201 points in Hz with S11, S21, S12 and S22 as real and imaginary parts at 50 ohm, and any tool that reads Touchstone 1.0 reads it.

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

The supply bench
----------------

The supply bench measures how far the line's delay moves when the switch-gate supply steps 10 % down or up. It carries the supply_shift row of the specification, a change of at most 1 ps in the group delay at 6 GHz in every state. The deck ``benches/supply.sp`` has the fine bench's ports and its ``sp lin 3 5.99e9 6.01e9``, and scales the supply by the parameter ``step``.

.. list-table:: Drive of the supply bench
   :header-rows: 1

   * - Port
     - Drive in the deck
   * - IN, OUT
     - ports 1 and 2 of the S-parameter analysis, 50 ohm at 0 V DC
   * - B1, B2, B3
     - 0 V or the corner's VDD times step, by state
   * - VTUNE
     - 0 V at fine low, the corner's VDD at fine high, whatever the step
   * - VDD
     - the corner's VDD times step
   * - VSS
     - ground, node 0

The bits step with VDD because they come from logic on the same supply. VTUNE is held apart from VDD, and the specification steps only the switch-gate supply, so VTUNE stays where the fine bench puts it.

For each of the sixteen states, in the fine bench's order, the deck runs step = 1, 0.9 and 1.1 in turn, each with ``alterparam`` and ``reset``. Each run writes ``supply_B1B2B3_F_K.data``, where F is 0 at fine low and 1 at fine high, and K is 0 at the nominal supply, 1 at 10 % down and 2 at 10 % up. ``benches/supply_post.py`` reads the 48 files and takes each state's group delay at 6 GHz at each supply exactly as the fine bench does. It prints these figures.

.. list-table:: Figures of the supply bench
   :header-rows: 1

   * - Figure
     - Definition
     - Specification row
   * - shift_ps
     - the largest size of a state's change in delay from its delay at the nominal supply, over the sixteen states and both steps
     - supply_shift, at most 1 ps
   * - shift_down_ps
     - the change largest in size for the step 10 % down, with its sign
     - none
   * - shift_up_ps
     - the change largest in size for the step 10 % up, with its sign
     - none

A positive change means the line is slower at the stepped supply. The post-script also prints each state's nominal delay and its two changes to standard error, and names the state and step of the largest change. Where several changes are equal in size, it names the first in the deck's order, 000 fine low first and 111 fine high last, with the step down before the step up. It refuses a missing, empty, truncated, garbled, NaN or wrongly headed file as the fine post-script does, names the file, and prints no figure.

You run it as you run the fine bench. In a signoff configuration the bench is named ``supply``, on the cell ``ttd``, with the deck ``benches/supply.sp`` and the post-script ``python3 benches/supply_post.py``, which reads the run folder from ``SIGNOFF_DIR``. The bench's name gives the row's figure ``supply.shift_ps``. Outside signoff, put the header and the line's netlist in front of the deck as for the other benches, and give the post-script the folder::

    build/venv/bin/python3 benches/supply_post.py RUN_FOLDER

The supply ladder
~~~~~~~~~~~~~~~~~

``tests/cases/supply_ladder.sp`` is a subcircuit ``ttd`` with the line's ports for the tests of this bench. It is eight matched pi cells of 2.75 ps at 50 ohm, 137.5 pH with 27.5 fF at each end, from IN to OUT. At the node between the fourth and fifth cell it has one behavioural capacitor to VSS.

C = shunt_ff (1 + s (V(VDD) / 1.2 V - 1))

ngspice 45 takes this capacitor at its operating point in the sp analysis, so each step of the supply reads C at its own VDD. The sensitivity s is sensitivity_b3_low or sensitivity_b3_high by the level of B3, times 1 + sensitivity_step for each of B1, B2 and VTUNE that is high. A sensitivity of 1 moves C by 10 % with each step. Each file ``tests/cases/supply_*.sp`` holds one set of values, and the tests put it after the ladder.

.. list-table:: Supply ladder files
   :header-rows: 1

   * - File
     - Values
   * - supply_tracking.sp
     - 200 fF with a sensitivity of 1 in every state
   * - supply_first.sp
     - 200 fF that follows VDD only while B3 is low, with a sensitivity of 1 in 000 fine low, the deck's first state, and less in the others
   * - supply_last.sp
     - 200 fF that follows VDD only while B3 is high, with a sensitivity of 1 in 111 fine high, the deck's last state, and less in the others
   * - supply_past.sp
     - 228.1994 fF with a sensitivity of 2, a shift of 1.02 ps by hand
   * - supply_inside.sp
     - 216.9038 fF with a sensitivity of 2, a shift of 0.98 ps by hand
   * - supply_plain.sp
     - no shunt, so nothing follows VDD

A shunt C on a matched 50 ohm line sees the two halves in parallel, Z0 / 2. It passes S21 = 1 / (1 + j w C Z0 / 2) and so adds a group delay

tau(C) = (C Z0 / 2) / (1 + (w C Z0 / 2)^2)

at w = 2 pi 6 GHz. The cells do not follow the supply, so a step that moves the shunt from C0 to C shifts the delay by tau(C) - tau(C0). tau is concave at these values, so the step down shifts the delay further than the step up. A shunt that follows VDD with a sensitivity of 1 can shift the delay by no more than 0.69 ps, near 500 fF, however large it is. The edge files therefore use a sensitivity of 2, and their capacitances were solved from tau for a step down of 1.02 and 0.98 ps.

.. list-table:: Supply ladder, bench against hand
   :header-rows: 1

   * - File
     - Figure
     - Bench
     - Hand
   * - supply_tracking.sp, supply_first.sp, supply_last.sp
     - shift_ps
     - 0.4560
     - 0.4543
   * - supply_tracking.sp, supply_first.sp, supply_last.sp
     - shift_down_ps
     - -0.4560
     - -0.4543
   * - supply_tracking.sp, supply_first.sp, supply_last.sp
     - shift_up_ps
     - 0.4466
     - 0.4448
   * - supply_past.sp
     - shift_ps
     - 1.0240
     - 1.0200
   * - supply_past.sp
     - shift_up_ps
     - 0.9698
     - 0.9657
   * - supply_inside.sp
     - shift_ps
     - 0.9837
     - 0.9800
   * - supply_inside.sp
     - shift_up_ps
     - 0.9366
     - 0.9327
   * - supply_plain.sp
     - shift_ps, shift_down_ps, shift_up_ps
     - 0.000000
     - 0

The bench reads about 0.4 % above the hand value. The ladder's image impedance is 50.07 ohm at 6 GHz and rises with frequency, and the hand formula at a flat 50 ohm leaves this out. Each figure must agree with its hand value within 2 %, and every state's change at each step must agree with its own within 2 % of the largest. In supply_first.sp and supply_last.sp the eight states whose shunt does not follow VDD read a change below 0.001 ps, and the bench names 000 fine low and 111 fine high with the step down as the largest. supply_past.sp reads on the failing side of the 1 ps limit and supply_inside.sp on the passing side. The plain ladder reads 22.0297 ps at the nominal supply, against 22.0296 ps for eight Bloch delays.

The figures come from ``python -m pytest -c tests/python/pytest.ini tests/python/test_supply_bench.py``, which prints each one as it runs. The same file breaks copies of the files that the deck writes on supply_tracking.sp, one kind of damage at a time and at each of the three supplies, and checks that the post-script refuses each one. It also checks the figures on hand-made tables of delays, with equal shifts in every state and with a state's delay missing or not finite.

The supply bench has not run on a transistor-level or extracted line, nor under signoff, because the line is not built and there is no ``signoff/ttd.toml`` yet to name the bench.

Refused data
------------

The data files are ngspice's wrdata tables, not Touchstone files, so the post-scripts read them with their own reader, which refuses damaged data before scikit-rf sees it. Both post-scripts compute every figure before they print any. They stop with an error that names the file and line, and print no figure, when a state's file is missing or empty, when its header names other columns, when it holds fewer or more rows than the deck's sweep, when a row has too few columns, when a value is not a number or not finite, and when a point lies off the deck's grid. The sparam post-script also refuses a line whose delay at 6 GHz is the same in every state, because the variation would then have no range to be a share of, and a grid so coarse that the S21 phase moves by more than a quarter turn between two points.

Running the benches
-------------------

Once ``signoff/ttd.toml`` holds the line, ``signoff sim signoff/ttd.toml sparam --corner tt`` prints what the bench prints. Outside signoff, put a header with ``.param vdd=1.2`` and the line's netlist in front of the deck, run ``ngspice -b`` in a folder of its own, and give the post-script that folder::

    build/venv/bin/python3 benches/sparam_post.py RUN_FOLDER
    build/venv/bin/python3 benches/fine_post.py RUN_FOLDER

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

The figures of both tables come from ``python -m pytest -c tests/python/pytest.ini tests/python/test_line_benches.py``, which prints each one as it runs. The same file tests the step search on a hand-made table of stage delays given in both orders, the code error of a table with 011 at 33 ps, a state missing from a table, and each kind of broken data file listed above. It reads every Touchstone file back with a parser of its own and through scikit-rf, and holds the group delay of a 200 fF shunt between the ports to its formula, given with the supply ladder below, within 1e-5.

What has not been run
---------------------

The benches have not yet run on a transistor-level or extracted line, because the line is not built. The topology study runs them on its candidate netlists at every corner.

The iip3 bench
--------------

The iip3 bench measures the line's input third-order intercept at 6 GHz from a two-tone transient. It carries the stretch row iip3, an intercept of at least 0 dBm in the worst state. The varactors are least linear near their threshold, where most of their capacitance change happens within about 0.2 V, so the bench sweeps VTUNE through that region as well as taking both ends, and prints the lowest intercept. The deck is ``benches/iip3.sp``, its post-script ``benches/iip3_post.py``, and the measurement code ``python/suwline/intercept.py``.

.. list-table:: Drive of the iip3 bench
   :header-rows: 1

   * - Port
     - Drive in the deck
   * - IN
     - two sinusoids at 5.95 and 6.05 GHz in series with 50 ohm, each offering the run's level, at 0 V DC
   * - OUT
     - 50 ohm to ground, at 0 V DC
   * - B1, B2, B3
     - 0 V, code 000, from ``.param bit1=0 bit2=0 bit3=0``
   * - VTUNE
     - the run's point of the sweep
   * - VDD
     - the corner's supply
   * - VSS
     - ground, node 0

A tone that offers P from the 50 ohm source has an open-circuit amplitude of 2 sqrt(2 x 50 ohm x P). The deck writes it as 2 sqrt(0.1 x 10^(L/10)) V for a level of L dBm. The matched port sees half of it, 31.6 mV per tone at -20 dBm.

The bench runs one state, because all sixteen would make the transient far too long. Every state passes six on switches and holds six off series switches and six off arm shunt switches against its path. The states therefore differ in the line loss ahead of each nonlinear device, not in the number of devices. Code 000 puts the least loss ahead of the bits and the fine section, so its varactors and off switches see the largest swing for a given input, and its input-referred intercept is the lowest. You can take another state by setting ``bit1``, ``bit2`` and ``bit3`` in the deck.

Runs
~~~~

The deck steps VTUNE through 0 V, 0.2 to 0.5 V in 50 mV steps, and VDD. These nine points cover the threshold region of about 0.2 to 0.45 V that the varactor's datasheet shows over the corners and crossings (doc/primitives.rst). At each point it runs three levels per tone. The run at -20 dBm gives the intercept, the run at -10 dBm checks it, and the run at -3 dBm gives the onset slope described below. The 27 runs share one ngspice process with ``alterparam`` and ``reset``. Each writes ``iip3_T_Ldbm.data``, where T is the VTUNE point as the deck names it (``0``, ``0.2`` to ``0.5`` and ``vdd``) and L is the level, for example ``iip3_0.35_-10dbm.data``. A file holds the time, the open-circuit drive, OUT, VTUNE and VDD, one row per point of the grid, about 0.9 MB in all.

.. list-table:: Timing of each run
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - time step
     - 2 ps, also the largest internal step
     - 83 points in a period at 6 GHz and 28 at the third harmonic
   * - settling
     - 10 ns
     - several time constants of a switch gate behind its 12 kohm feed, and many times the line's own ringing
   * - window
     - 10 to 30 ns, 10000 points
     - 20 ns is the common period of both tones, whose frequencies are multiples of 50 MHz, so 5.85, 5.95, 6.05 and 6.15 GHz fall on bins 117, 119, 121 and 123
   * - run
     - 9.9 to 30.1 ns
     - ``linearize`` puts the run on the 2 ps grid, but it extrapolates its first point and takes its last from the final step, and either one inside the window lifts the floor beside the tones from about -205 to -157 dBc
   * - Newton tolerances
     - ``reltol=1e-6``, ``vntol=1e-9``
     - the IM3 at -20 dBm is some 50 uV at OUT, and with the defaults a known cubic's IM3 came out 0.05 dB low

The tuning nodes of the fine cells are fed through a resistor against their MIM arrays and settle more slowly than the switch gates. The tones move them only by a second-order amount, and the leakage check below refuses a run that has not settled.

Figures
~~~~~~~

.. list-table:: Figures of the iip3 bench
   :header-rows: 1

   * - Figure
     - Definition
     - Specification row
   * - iip3_dbm
     - the lowest intercept over the nine VTUNE points, in dBm available per tone
     - iip3, at least 0 dBm, a stretch row
   * - iip3_low_dbm
     - the intercept at VTUNE = 0 V
     - none
   * - iip3_high_dbm
     - the intercept at VTUNE = VDD
     - none
   * - iip3_tune_v
     - the VTUNE of the lowest intercept
     - none
   * - slope_db_per_db
     - the IM3 rise per dB of input from -20 to -10 dBm at that VTUNE, 3 for a clean cubic
     - none
   * - onset_slope_db_per_db
     - the IM3 rise per dB of input from -10 to -3 dBm, at the VTUNE point where it departs furthest from 3
     - none

The post-script also prints to standard error, for every run, each tone's available input power and the output power at both tones and both products, and for every VTUNE point both intercepts and both slopes.

Taking the intercept
~~~~~~~~~~~~~~~~~~~~

The post-script takes the FFT of the 10000 points of the window. It uses no window function, because every tone and product lies on an exact bin. Each tone's available input power comes from the drive as V^2 / (8 x 50 ohm), and each output power from OUT as V^2 / (2 x 50 ohm) into the load. The intercept of a product is P_in + (P_fund - P_im3) / 2, which pairs 2f1 - f2 with f1 and 2f2 - f1 with f2. A point's intercept is the lower of the two, that of the stronger product, taken from the -20 dBm run.

The -10 dBm run must give an intercept within 1 dB of it. This holds the IM3 slope between 2.8 and 3.2 and shows that the line is in its cubic region. For this check the fundamental is the one at -20 dBm raised by the 10 dB step, the small-signal line that the intercept extrapolates. The measured fundamental at -10 dBm would not do. A cubic whose intercept is at 0 dBm already moves its fundamental by 2 to 3 dB at -10 dBm, so the plain formula would differ by 1.1 to 1.5 dB on a perfectly cubic line.

Where an off switch conducts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan asks the bench to report the level at which an off switch starts to conduct. The switch's own current needs an inner net of the line, which the stand-ins do not have, so the bench reads the onset at OUT instead. Its third level, -3 dBm per tone, peaks near 0.45 V at the ports. That is the swing at which the design review (finding 7) expects an off switch, with its gate at 0 V, to start to turn on. A clean cubic's IM3 rises 3 dB per dB from -10 to -3 dBm. A switch that starts to conduct adds terms of higher order, and the slope rises above 3. The bench prints that slope as onset_slope_db_per_db. It tells you whether the onset lies below -3 dBm per tone, not the level itself. A level would need a finer ladder of inputs, or the switch current that the line's own netlist can give once it is built. The -3 dBm run never enters the intercept.

Refused runs
~~~~~~~~~~~~

The post-script computes every figure before it prints any. It names the file and line and prints no figure when a file is missing or empty, when its header names other columns, when it holds fewer or more rows than the deck's grid, when a row has too few columns, when a value is not a number or not finite, when a time lies off the 2 ps grid from 9.9 ns, and when VTUNE or VDD moves within a file or VTUNE is not the point's own. It also checks VDD against ``SIGNOFF_VDD`` where signoff sets it.

It refuses a run in four more cases, because the intercept would then be undecided.

- A tone's available power lies more than 0.05 dB from its level, so the deck's drive is wrong.
- The stronger IM3 lies more than 150 dB under the fundamental. That is numerical noise. A linear line reads about 210 dB under, and it fails rather than passing with a huge intercept.
- A bin beside the tones (5.90, 6.00 or 6.10 GHz) lies within 20 dB of the stronger IM3. No mixing product of the tones below the 118th order falls there, so what does is leakage from a run that had not settled or from a window of broken periods.
- The intercepts at -20 and -10 dBm lie more than 1 dB apart.

Running the bench
~~~~~~~~~~~~~~~~~

In a signoff configuration the bench is named ``iip3``, on the cell ``ttd``, with the deck ``benches/iip3.sp`` and the post-script ``python3 benches/iip3_post.py``. The post-script reads the run folder from ``SIGNOFF_DIR`` and VDD from ``SIGNOFF_VDD``, and without the latter it takes VDD from the data. The bench's name gives the row's figure ``iip3.iip3_dbm``. Outside signoff, put the header and the line's netlist in front of the deck as for the other benches, run ``ngspice -b`` in a folder of its own, and give the post-script that folder::

    build/venv/bin/python3 benches/iip3_post.py RUN_FOLDER

A run folder holds about 24 MB of data files.

The cubic stand-ins
~~~~~~~~~~~~~~~~~~~

``tests/python/test_iip3_bench.py`` runs the deck on stand-ins of ``ttd`` whose transfer from IN to OUT is memoryless. Each has 50 ohm from IN to VSS and drives OUT through 50 ohm with twice a1 v + a3 v^3 of the voltage v at IN, which the matched load halves. ngspice 45 takes x^3 of a negative x as abs(x)^3 in a B source, which has no odd part and so no IM3, so the stand-ins write every power as a product.

.. list-table:: Stand-ins of the iip3 bench
   :header-rows: 1

   * - File
     - Transfer
   * - iip3_cubic.sp
     - 0.5 v - 2 v^3
   * - iip3_tuned.sp
     - v + a3 v^3, with a3 = 2 (1 + 9 exp(-((VTUNE - 0.3 V) / 0.06 V)^2))
   * - iip3_intercept_past.sp, iip3_intercept_inside.sp
     - v - 13.5365 v^3 and v - 12.3786 v^3, solved for readings of -0.2 and 0.2 dBm
   * - iip3_linear.sp
     - v
   * - iip3_quintic.sp
     - v + 1000 v^5

Two tones of amplitude A at IN through a1 v + a3 v^3 give a1 A + 9/4 a3 A^3 at each tone and 3/4 a3 A^3 at each product. The small-signal line a1 A and the IM3 line 3/4 abs(a3) A^3 cross where A^2 = 4/3 abs(a1/a3). The matched IN sees half of the open-circuit amplitude, so a port amplitude A offers (2A)^2 / (8 x 50 ohm), that is 10 A^2 mW, and the lines cross at 10 log10(40/3 abs(a1/a3)) dBm. The bench reads at -20 dBm, where the cubic has already moved the fundamental a little. The tests hold each figure to the crossing of the lines within 0.5 dB, and to the hand reading with the moved fundamental within 0.02 dB.

.. list-table:: Stand-ins, bench against hand, dBm
   :header-rows: 1

   * - File
     - Figure
     - Bench
     - Hand reading
     - Lines cross
   * - iip3_cubic.sp
     - iip3_dbm, iip3_low_dbm, iip3_high_dbm
     - 5.1845
     - 5.1895
     - 5.2288
   * - iip3_tuned.sp
     - iip3_dbm, at iip3_tune_v = 0.3 V
     - -1.5747
     - -1.5697
     - -1.7609
   * - iip3_tuned.sp
     - iip3_low_dbm, iip3_high_dbm
     - 8.2536
     - 8.2586
     - 8.2391
   * - iip3_intercept_past.sp
     - iip3_dbm
     - -0.2050
     - -0.2000
     - -0.0657
   * - iip3_intercept_inside.sp
     - iip3_dbm
     - 0.1950
     - 0.2000
     - 0.3227

The bench reads 0.005 dB under the hand reading. ``linearize`` interpolates between steps that lie 0.56 ps off its grid, which loses 0.005 dB at 6 GHz on the drive as on OUT, so the measured input is that much low. slope_db_per_db and onset_slope_db_per_db read 3.000 on every cubic. iip3_intercept_past.sp reads on the failing side of the 0 dBm row and iip3_intercept_inside.sp on the passing side. iip3_tuned.sp reads its lowest intercept at 0.3 V, inside the sweep and about 9.8 dB under its ends.

The linear stand-in delivers -20.005, -10.005 and -3.005 dBm per tone into the load, its available power at each level within that same 0.005 dB. Its IM3 lies 210 dB under the fundamental, and the post-script refuses it as undecided. The quintic stand-in gives intercepts of 5.07 dBm at -20 dBm and -4.93 dBm at -10 dBm, an IM3 slope of 5.00, and the post-script refuses it as outside its cubic region. The tests also break copies of a good run on iip3_cubic.sp one way at a time, and check that the post-script refuses each with the file's name and no figure. The breaks are a missing, empty or truncated file, a short row, a garbled, NaN or overflowing value, a wrong header, a wrong time step or start, a wrong VTUNE, a file that mixes runs, a wrong drive level, and a step in OUT that leaks into the bins beside the tones. A cubic computed in numpy on the deck's grid reads its hand value within 1e-6 dB.

The figures come from ``python -m pytest -c tests/python/pytest.ini tests/python/test_iip3_bench.py``, which prints each one as it runs. Its 33 tests passed in about 40 s, most of it the 27 transients on each of the six stand-ins.

What the iip3 bench has not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The iip3 bench has not run on a transistor-level or extracted line, nor under signoff, because the line is not built and there is no ``signoff/ttd.toml`` yet to name the bench. The line's intercept, its onset slope, whether its runs settle within 10 ns, and the time of its 27 runs of about 15,000 steps each at every corner are not known yet. The other fifteen states have not been run either. The choice of code 000 as the worst state rests on the loss argument above, and a first run on the line should confirm it against code 111.

The bit bench
-------------

The bit bench measures one trombone bit on its own as a two-port, so that a fault in a bit is found at the bit and not first in the line. There is one deck for each cell, ``benches/bit_11.sp`` for ``trombone_bit_11`` and ``benches/bit_22.sp`` for ``trombone_bit_22``. The two differ only in the cell's name. Both share the post-script ``benches/bit_post.py`` and its measurement code in ``python/suwline/bit.py``, which reads the data with the sparam bench's reader and takes the group delay as the sparam bench does.

Connecting the bit
~~~~~~~~~~~~~~~~~~

Each deck instantiates its cell by its ports, in this order, and drives it as follows.

.. list-table:: Ports and drive of the bit bench
   :header-rows: 1

   * - Port
     - Drive in the decks
   * - IN
     - port 1 of the S-parameter analysis through the fixture, 50 ohm at 0 V DC
   * - OUT
     - port 2 through the fixture, 50 ohm at 0 V DC
   * - B
     - 0 V for the through arm, the corner's VDD for the delay arm
   * - VDD
     - the corner's supply, 1.2 V at tt, for the bit's gate driver
   * - VSS
     - ground, node 0

A bit sits in the line between two junction sections, where each of its junction nodes meets half a lead section. The fixture gives each port that half section, 243.8 pH at 6 GHz, the ``lead_half`` spiral of the chosen candidate in ``study/line.toml``. It is an ideal lossless inductor, the same at every corner, so the figures are the bit's own and carry no loss or spread of the lead. A test holds the decks' inductance to the study's value.

The deck runs ``sp lin 1201 1e9 13e9``, the sparam bench's 10 MHz grid, first with B at 0 V and then with B at VDD, with ``alterparam`` and ``reset`` in one ngspice process on one thread. The run with B low writes ``bit_0.data`` and the run with B high writes ``bit_1.data``.

Figures
~~~~~~~

The post-script reads both files and prints the figures below. Group delay is minus the derivative of the unwrapped S21 phase over angular frequency. The bounds are those of the bits' rows in ``signoff/ttd.toml``, shares of the specification's rows taken from the plan's budgets, each with its reason there. The step's row holds at tt only.

.. list-table:: Figures of the bit bench
   :header-rows: 1

   * - Figure
     - Definition
     - Bound
   * - step_ps
     - the group delay at 6 GHz with B high less that with B low
     - 10.5 to 11.5 ps for trombone_bit_11, 21.5 to 22.5 ps for trombone_bit_22
   * - s11_db, s22_db
     - the largest S11 and S22 from 2 to 12 GHz in either state
     - at most -21.7 dB
   * - loss_db
     - the larger insertion loss of the two states at 10 GHz, as a positive number, for the datasheet
     - none
   * - loss_change_db
     - the size of the difference of the two states' S21 at 10 GHz, the bit's part of the line's S21 spread
     - at most 0.48 dB for trombone_bit_11, 0.96 dB for trombone_bit_22
   * - delay_spread_ps
     - the largest less the smallest group delay from 2 to 12 GHz, in the state where it is larger
     - at most 2.2 ps

A bit whose arms are exchanged prints a negative step, which fails its row. The post-script also prints each state's delay at 6 GHz, spread, worst S11 and S22, and S21 at 10 GHz to standard error. It computes every figure before it prints any, and refuses a missing, empty, truncated, garbled, NaN, wrongly headed or wrongly gridded file as the sparam post-script does. It names the file and prints no figure, so a state that did not run fails the bench.

Running the bench
~~~~~~~~~~~~~~~~~

In ``signoff/ttd.toml`` the benches ``bit_11`` and ``bit_22`` name their cells, their decks and the post-script ``python3 benches/bit_post.py``, which reads the run folder from ``SIGNOFF_DIR``. The bench's name gives each row's figure, ``bit_11.step_ps`` for example. Outside signoff, put a header with ``.param vdd=1.2``, the models and the bit's netlist in front of the deck, run ``ngspice -b`` in a folder of its own, and give the post-script that folder::

    build/venv/bin/python3 benches/bit_post.py RUN_FOLDER

The bit stand-in
~~~~~~~~~~~~~~~~

``tests/cases/bit_stand_in.sp`` is a subcircuit of ideal elements with the bits' ports, used only by the tests. It defines both ``trombone_bit_11`` and ``trombone_bit_22``, so either deck runs on it. Its switches are conductances of 1 mohm on and 1 Tohm off in B sources, as in the test line, selected at half the supply, and the unused arm is grounded at both ends as the arm shunt switches do.

.. list-table:: Pieces of the bit stand-in
   :header-rows: 1

   * - Piece
     - Values
   * - junction node at IN and at OUT
     - junction_ff to VSS, 97.52 fF nominal, which makes a 50 ohm half section with the fixture's 243.8 pH
   * - shunt in one state
     - in_low_ff and out_low_ff at IN and OUT with B low, in_high_ff and out_high_ff with B high
   * - through arm
     - one pi cell of through_ps at through_ohm, and through_loss_ohm in series
   * - delay arm
     - an entry cell of entry_ps and eight cells of delay_ps, all at delay_ohm, and delay_loss_ohm in series

Each other ``tests/cases/bit_*.sp`` file holds one set of values, and the tests put it after the stand-in. The nominal files give both arms cells of one size at 55 ohm, which holds S11 and S22 below -25 dB in both states. The values of every other file were solved once from the hand calculation below for the figure that its name gives.

.. list-table:: Bit stand-in files
   :header-rows: 1

   * - File
     - Values
     - Figure by hand
   * - bit_11_nominal.sp, bit_22_nominal.sp
     - every arm cell 1.375 ps or 2.75 ps
     - a step of 10.985 or 21.992 ps
   * - bit_11_step_above_past.sp, bit_11_step_above_inside.sp, bit_11_step_below_past.sp, bit_11_step_below_inside.sp
     - the delay arm's cells at 1.4434, 1.4212, 1.31 or 1.3322 ps
     - a step of 11.6, 11.4, 10.4 or 10.6 ps
   * - bit_22_step_above_past.sp, bit_22_step_above_inside.sp, bit_22_step_below_past.sp, bit_22_step_below_inside.sp
     - the delay arm's cells at 2.8174, 2.7953, 2.6844 or 2.7066 ps
     - a step of 22.6, 22.4, 21.4 or 21.6 ps
   * - bit_s11_low_past.sp, bit_s11_low_inside.sp
     - 15.091 or 13.29 fF more at IN with B low, 10.09 fF with B high
     - S11 of -21.5 or -21.9 dB with B low, -23.5 dB with B high
   * - bit_s11_high_past.sp, bit_s11_high_inside.sp
     - 6.87 fF more at IN with B low, 20.484 or 18.297 fF with B high
     - S11 of -23.5 dB with B low, -21.5 or -21.9 dB with B high
   * - bit_s22_high_past.sp, bit_s22_low_inside.sp
     - 6.87 and 20.491 fF more at OUT with B low and high, or 13.291 and 10.1 fF
     - S22 of -21.5 dB with B high, or -21.9 dB with B low
   * - bit_11_loss_past.sp, bit_11_loss_inside.sp
     - 6.4402 ohm in the delay arm, or 5.9045 ohm in the through arm
     - a loss change of 0.50 or 0.46 dB
   * - bit_22_loss_past.sp, bit_22_loss_inside.sp
     - 12.9672 ohm in the through arm, or 12.6493 ohm in the delay arm
     - a loss change of 0.98 or 0.94 dB
   * - bit_spread_low_past.sp, bit_spread_low_inside.sp
     - a through cell of 12.0075 or 11.5872 ps, the delay arm's cells resized for an 11 ps step
     - a spread of 2.30 or 2.10 ps with B low
   * - bit_spread_high_past.sp, bit_spread_high_inside.sp
     - a through cell of 2 ps, an entry cell of 11.9723 or 11.5333 ps, the other cells resized for an 11 ps step
     - a spread of 2.30 or 2.10 ps with B high

The lossy files show what a bare series resistor costs the match. 6.44 ohm in the delay arm of bit_11_loss_past.sp also lifts S11 with B high to -20.0 dB.

The hand calculation
~~~~~~~~~~~~~~~~~~~~

``HandBit`` in ``tests/python/test_bit_bench.py`` works each state of a file as the product of the ABCD matrices of its elements, fixture included, at every point of the deck's grid. It takes a series switch as 1 mohm while on, and every switch as open while off. It takes the S-parameters between 50 ohm from that product and the group delay as the central difference of the unwrapped S21 phase, and works each figure from them. Each bench figure must agree with its hand value within 0.0005 ps or dB, and the loss figures within 0.0001 dB. Over all 24 files the largest difference was 6e-5.

Three figures are also held to closed forms. The nominal stand-ins have both arms built of cells of one L and C, the delay arm eight cells longer, so the step should be 8 sqrt(LC). The bench reads 10.9846 ps against 11 ps for 75.625 pH and 25 fF, and 21.9917 ps against 22 ps for 151.25 pH and 50 fF, both within the test's 1 %. The loss change of a stand-in with a series resistor is held to 20 log10 of the ratio of the two states' hand |S21| at 10 GHz within 0.0001 dB, and within 3 % of the resistor alone in a line of its arm's impedance Z, which passes 2Z / (2Z + R). The S11 of a stand-in with a known shunt at IN is held to the hand value at every point of the grid within 1e-4, and its worst in dB within 0.0005 dB.

.. list-table:: Nominal stand-ins, bench against hand
   :header-rows: 1

   * - Figure
     - bit_11_nominal.sp on bit_11.sp
     - bit_22_nominal.sp on bit_22.sp
   * - step_ps
     - 10.9846
     - 21.9917
   * - s11_db
     - -25.556
     - -25.405
   * - s22_db
     - -25.558
     - -25.406
   * - loss_db
     - 0.0037
     - 0.0033
   * - loss_change_db
     - 0.0024
     - 0.0027
   * - delay_spread_ps
     - 0.785
     - 0.780

Bench and hand agree to the digits shown. The tests read the bounds from ``signoff/ttd.toml``, and every file named past reads on the failing side of its bound and every file named inside on the passing side. The match and spread rows are the same for both bits, so their files run on both decks. Where a worst is picked from the two states, one file has the worse state with B low and another with B high, for S11, S22, the loss and the spread, and the printed figure is the worse state's in each. The tests also break copies of the files that the deck writes on bit_11_nominal.sp, one kind of damage at a time and in each state's file, and check that the post-script refuses each with the file's name and no figure. They check the figures on hand-made states, with the states exchanged, one missing, or a value that is not finite.

The figures come from ``python -m pytest -c tests/python/pytest.ini tests/python/test_bit_bench.py``, which prints each one as it runs. Its 108 tests passed in about 16 s.

What the bit bench has not run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this section come from the stand-ins only. The bit bench has not run on a drawn or extracted bit, nor under signoff, so the bits' own figures at the corners are not given here.
