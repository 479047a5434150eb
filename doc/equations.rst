Design equations
================

Every cell of the delay line is an artificial transmission-line section, a series spiral inductance followed by shunt capacitance to ground. Cascaded cells form a uniform ladder with an inductance L per cell and a capacitance Cn on every node. The module ``python/suwline/equations.py`` gives you the closed forms of that ladder, so that you can size a cell, a junction section or a series resistance before you draw it, and check a bench's post-script against a known answer.

Calling the module
------------------

Import the names from ``suwline.equations``. A ladder is described by ``Ladder(inductance, node_capacitance)`` in henry and farad, and every frequency is in Hz.

.. list-table:: Functions
   :header-rows: 1

   * - Name
     - Returns
   * - ``Ladder(inductance, node_capacitance)``
     - the ladder, with the properties ``impedance`` (ohm), ``delay`` (s per cell), ``cutoff`` (rad/s) and ``cutoff_hz`` (Hz)
   * - ``Ladder.group_delay(f)``, ``Ladder.phase(f)``
     - the group delay in s and the phase in rad of one cell at f
   * - ``Ladder.image_impedance_pi(f)``, ``Ladder.image_impedance_t(f)``
     - the image impedance in ohm of the cell cut at a node and cut in the middle of an inductor
   * - ``Ladder.abcd(f)``
     - the complex 2x2 ABCD matrix of one symmetric pi cell, Cn/2 to ground, L in series, Cn/2 to ground
   * - ``paper_cell(inductance, capacitance)``
     - the cell of the reference paper, ``Ladder(inductance, 2 * capacitance)``
   * - ``cell_for(impedance, delay)``
     - the ladder of that Z0 and tau, with L = Z0 tau and Cn = tau/Z0
   * - ``junction_section(node_capacitance, impedance=50.0)``
     - the constant-k section for a junction node, with L = Z0^2 Cj
   * - ``series_reflection(resistance, impedance=50.0)``, ``series_transmission(resistance, impedance=50.0)``
     - R/(2 Z0 + R) and 2 Z0/(2 Z0 + R), a series resistor in a matched line
   * - ``series_resistor_abcd(resistance)``, ``cascade(matrices)``
     - the ABCD matrix of a series resistor, and the product of ABCD matrices in the order the signal meets them
   * - ``s_parameters(abcd, termination=50.0)``
     - (S11, S21, S12, S22) of a two-port between equal real terminations
   * - ``group_delay_of(abcd_at, f, step=1e6)``
     - the group delay in s of the two-port that the function ``abcd_at`` describes, from the S21 phase at f - step and f + step
   * - ``section_s_parameters(ladder, cells, f, termination=50.0)``
     - (S11, S21) of that many identical pi cells between equal real terminations, from their image parameters
   * - ``section_group_delay(ladder, cells, f, termination=50.0)``
     - the group delay in s of the same section, from the phase of its S21 at f - 1 MHz and f + 1 MHz

For example, ``cell_for(50.0, 6e-12).group_delay(12e9)`` gives the delay of a 6 ps cell at 12 GHz.

A refused input raises ``EquationError``, a ``ValueError`` whose message names the quantity and its value. The ladder refuses an inductance or capacitance that is zero, negative, not finite or not a number. The four frequency methods refuse a negative frequency, one that is not finite and one at or above the cutoff, where the cell passes no wave. ``abcd`` accepts a frequency above the cutoff, so that you can sweep a two-port through its stop band.

The ladder
----------

Take an endless ladder and let the voltage change by a factor exp(-j theta) from one node to the next. Kirchhoff's current law at node n gives::

    (V[n-1] - V[n]) / (j w L) + (V[n+1] - V[n]) / (j w L) = j w Cn V[n]

so the dispersion relation of the ladder is::

    cos(theta) = 1 - w^2 L Cn / 2

Because 1 - cos(theta) = 2 sin^2(theta/2), the phase per cell is::

    theta = 2 asin(w / wc),    wc = 2 / sqrt(L Cn)

The phase is real only below wc, which is therefore the cutoff. Its derivative is the group delay per cell::

    d theta / d w = tau / sqrt(1 - (w/wc)^2),    tau = sqrt(L Cn) = 2 / wc

At low frequency theta is w tau, so tau is the delay of a cell. The impedance at low frequency is Z0 = sqrt(L/Cn).

The ABCD matrix of one pi cell has A = D = 1 - w^2 L Cn / 2, so (A + D)/2 = cos(theta) and the determinant is 1.

Image impedances
~~~~~~~~~~~~~~~~

Where you cut the ladder decides its image impedance. A cell cut at a node (the pi cell, with Cn/2 at each end) and a cell cut in the middle of an inductor (the T cell, with L/2 at each end) give::

    Z_pi = Z0 / sqrt(1 - (w/wc)^2)
    Z_T  = Z0 * sqrt(1 - (w/wc)^2)

The pi image impedance rises towards the cutoff and the T image impedance falls. At w = 0.6 wc they are 1.25 and 0.8 times Z0.

The reference cell
------------------

The cell of A Broadband Variable Passive True Time Delay at 2-12GHz (section 3.1, its Fig. 3a and equations 1 to 3) is a pi section C - L - C. Cascaded cells put two of its capacitors on every inner node, so Cn = 2C. Then Z0 = sqrt(L/2C), tau = sqrt(2LC) and wc = 2/sqrt(2LC).

The paper prints the cutoff as sqrt(2/L). That expression omits C and does not have the unit of a frequency. For the paper's 225 pH it evaluates to 9.43e4, nearly seven decades below the cutoff of the same ladder.

.. list-table:: Reference cell, L = 225 pH and C = 45 fF
   :header-rows: 1

   * - Quantity
     - The paper
     - Recomputed
   * - Z0
     - sqrt(L/2C), equation 1
     - 50.0 ohm
   * - tau
     - sqrt(2LC), equation 2
     - 4.50 ps
   * - wc
     - sqrt(2/L), equation 3
     - 2/sqrt(2LC) = 4.444e11 rad/s
   * - fc
     - not printed
     - 70.74 GHz

The recomputed column comes from ``test_reference_cell_of_the_paper`` and ``test_printed_cutoff_of_the_paper_is_not_the_cutoff``.

Cells of the line
-----------------

The plan's starting cell, from the plan, section The delay line, is 270 pH with 108 fF on each node. The plan keeps a cell's delay at or below 6 ps, so that its group delay rises by less than 3 % at 12 GHz.

.. list-table:: Cells of the plan
   :header-rows: 1

   * - Cell
     - Z0
     - tau
     - Cutoff
     - Test
   * - 270 pH, 108 fF
     - 50.0 ohm
     - 5.40 ps
     - 58.9 GHz
     - ``test_starting_cell_of_the_plan``
   * - ``cell_for(50.0, 6e-12)``, 300 pH and 120 fF
     - 50.0 ohm
     - 6.00 ps
     - 53.1 GHz
     - ``test_6_ps_cell_rises_less_than_3_percent_at_12_ghz``

The 6 ps cell has a group delay of 6.160 ps at 12 GHz, 2.66 % above tau.

Junction sections
-----------------

A junction node beside the coarse switches carries far more capacitance than a cell's node (the plan, section Junction budget). You give that node its own constant-k section. The node Cj sits between two halves of a series inductance L = Z0^2 Cj, a T section, so the section matches Z0 at low frequency. Its local delay is Z0 Cj and its cutoff is 2/(Z0 Cj). ``junction_section(Cj)`` returns the ladder of that section, and its T image impedance is the one the neighbouring cells see.

.. list-table:: Junction sections at 50 ohm, from ``test_junction_section``
   :header-rows: 1

   * - Junction node
     - L
     - Local delay
     - Cutoff
   * - 180 fF, switch of W = 150 um
     - 450 pH
     - 9.00 ps
     - 35.37 GHz
   * - 120 fF, switch of W = 100 um
     - 300 pH
     - 6.00 ps
     - 53.05 GHz

Mismatched sections
-------------------

A fine cell whose varactor swings moves the section's impedance away from 50 ohm, as the plan's twelve fine cells of 250 pH do between 80 and 128 fF per node (55.9 to 44.2 ohm). A section of N identical pi cells between terminations Z is a line of the pi image impedance and the phase N theta. With G the reflection from Z into the image impedance, its S-parameters are::

    S21 = (1 - G^2) exp(-j N theta) / (1 - G^2 exp(-2j N theta))
    S11 = G (1 - exp(-2j N theta)) / (1 - G^2 exp(-2j N theta))

Its group delay ripples around the cells' own delay T as T (1 - g^2) / (1 - 2 g cos 2N theta + g^2), with g = G^2. At 44.2 ohm, g is 0.0038 and the delay swings 0.75 % above and below T. ``section_group_delay`` takes the delay from the phase of S21 directly, so it also carries the slow rise of the image impedance with frequency.

``test_section_against_the_cascade`` holds both functions to the ABCD cascade of twelve cells of 250 pH at 80, 128 and 300 fF per node and at 2, 6 and 12 GHz. The S-parameters agree within 1e-12 and the delays within 1e-6 of their value. ``test_section_ripple_by_hand`` holds the delay at 128 fF to the ripple formula within 0.1 % from 2 to 12 GHz. The bench tests use these functions as the hand calculation of the test line's fine section (doc/benches.rst).

Series resistance
-----------------

A series resistor R in a line matched at Z0 reflects R/(2 Z0 + R) and passes 2 Z0/(2 Z0 + R). At 50 ohm a single resistor of 46.25 ohm reflects -10.0 dB, and 47.84 ohm reflects -9.8 dB (``test_resistance_at_minus_10_db``).

How the figures were checked
----------------------------

Run the tests from the project root with a Python that has numpy and pytest::

    python -m pytest -c tests/python/pytest.ini tests/python/test_equations.py

Each test prints its figures as it runs. Besides the tables above, the file holds the closed forms to two cells worked by hand (400 pH with 160 fF, and 320 pH with 200 fF at 40 ohm) and holds the ABCD code to the closed forms. A matched ladder of 40 cells of 2.75 ps between 50 ohm gives 110.148 ps at 6 GHz from the S21 phase, equal to 40 times the group delay of one cell within 1e-6 %, with S11 of -58.9 dB (``test_matched_ladder_of_40_cells``). A single series resistor's S-parameters equal the closed forms, a cell's ABCD matrix has a determinant of 1 at 2, 6 and 12 GHz, and its (A + D)/2 equals cos(theta) at 2, 6, 12 and 40 GHz. The tests also refuse zero, negative, nan and infinite inputs and frequencies at and above the cutoff.
