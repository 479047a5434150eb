Design review table
===================

This table answers the findings of the plan's design review and the cases of its second reading. Each row names the test or run that answers it and its state. A row stays "not built yet" until the part that answers it exists, and the pending list in ``signoff/pending`` carries the same part.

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
     - The topology study at transistor level, with each junction's capacitance taken from the switch model at each corner. The switch bench of this release measures each side's capacitance and the coupling from A to B on the extracted switch (doc/primitives.rst), which the study takes as its input.
     - Not built yet (``ttd:*``)
   * - 2
     - Match budget counted the series resistance alone
     - The sparam bench prints the worst S11 and S22 from 2 to 12 GHz over all sixteen states (doc/benches.rst), so every corner that signoff runs judges the whole match. ``test_limit_edges`` in ``tests/python/test_line_benches.py`` holds it to the series resistor's R/(100 + R) on the test line: 47.84 ohm at IN reads -9.74 dB and fails the row, 44.72 ohm reads -10.13 dB and passes, and 47.84 ohm at OUT fails S22. ``test_sparam_bench_against_hand`` holds the plan's fine section of 44 to 56 ohm to its closed-form reflection, -18.33 dB against -18.36 dB. The budget's split at 2, 5 and 12 GHz and the line's own figures come from the topology study.
     - Measurement answered; the circuit side is open until the topology study (``ttd:*``)
   * - 3
     - The planted switch short did not fail the range row
     - The fault entries against the extracted line, and the study's range of each short at every corner.
     - Not built yet (``ttd:*``)
   * - 4
     - Fine range had almost no margin over the largest step
     - The fine bench prints margin_ps, the least fine range over the eight codes less the largest measured step between adjacent coarse stages at the same fine end, and signoff judges it at every corner and in 40 mismatch samples (rows fine_cover and fine_cover_mc). ``test_largest_step_by_hand``, ``test_largest_step_first_and_last`` and ``test_largest_step_per_fine_end`` hold the step search to hand-made tables of stage delays given in both orders. On the test line, a bit 3 that makes the largest step 0.2 ps longer than the fine range by hand reads -0.23 ps and fails, and one 0.2 ps shorter reads 0.17 ps and passes (``test_limit_edges``).
     - Measurement answered; the circuit side is open until the topology study (``ttd:*``)
   * - 5
     - Own extraction gave routes no inductance
     - ``test_route_of_100_um_on_topmetal2`` in ``tests/python/test_inductance.py`` holds the partial-inductance code's 100 um TopMetal2 route of 8 um width to the closed-form bar within 10 %: 68.46 pH against 68.50 pH. ``route_inductance`` in ``python/suwline/inductance.py`` gives routes their inductance. The line's extraction, which must add it to every route longer than 20 um, is not built yet.
     - Answered for the code; the line's extraction is not built yet (``ttd:*``)
   * - 6
     - slow_hot judged with 27 C metal resistance
     - Every resistor of the spiral model carries the kit's aluminium coefficients, tc1 = 0.00353 and tc2 = 0. ``test_resistance_rises_1_4_times_at_125_c`` in ``tests/python/test_spiral_model.py`` simulates the model at 27 and 125 C in ngspice and holds the ratio, 1.346, to 1.4 within 5 %. The spiral's own extraction leaves all its resistance in the model, so the signed-off spiral carries the coefficient too: its resistance reads 0.924 ohm at tt and 1.229 ohm at slow_hot.
     - Answered for the spiral; the switch's and the line's wiring are open (see below and ``ttd:spec:hot_resistance``)
   * - 7
     - Off switches turn on at moderate swing
     - The IIP3 bench's extrapolation tested on a known cubic, and its report of the level at which an off switch conducts.
     - Not built yet (``ttd:*``)
   * - 8
     - CI over 60 minutes with layout faults
     - ``.ci/run`` prints the time of each step. The primitives' times are in doc/primitives.rst; the line's extraction is not built yet, so the plan's CI table keeps its estimates for the line.
     - Answered for the primitives, not built yet for the line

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
     - Measurement answered; the row waits for the line (``ttd:spec:code_table``)
   * - 2
     - The extracted line keeps its spiral resistance at room temperature when hot
     - The line's own extraction will give every metal resistor the metal's temperature coefficients, and a test will hold its IN-to-OUT resistance at 125 C to a hand sum. The same gap shows on the switch today, see below.
     - Not built yet (``ttd:spec:hot_resistance``)
   * - 3
     - The intercept is judged only at the two VTUNE ends
     - ``benches/iip3.sp`` sweeps VTUNE from 0.2 to 0.5 V in 50 mV steps and takes both ends, and ``benches/iip3_post.py`` prints the lowest intercept with both end values (doc/benches.rst). The extracted varactor's threshold region lies between about 0.2 and 0.45 V over the corners and crossings (doc/primitives.rst). ``tests/python/test_iip3_bench.py`` holds the extrapolation to a known cubic within 0.5 dB, and a cubic whose coefficient depends on VTUNE reads its lowest intercept inside the sweep, not at an end.
     - Bench built and tested on stand-ins; the line's intercept waits for the line (``ttd:spec:iip3``)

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

The run used signoff's own slow_hot deck and extracted netlist from ``signoff sim signoff/primitives.toml switch --corner slow_hot``, with the ``Rw`` lines of the netlist scaled. The switch's on-resistance row is set above the scaled figure, so the gap does not hide a miss of that row. The case stays open for the line, whose own extraction must carry the coefficients.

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
