Topology study
==============

The topology study settles the delay line's coarse topology and sizes at transistor level, before any coarse layout is drawn. Each candidate is a netlist of the line built from the extracted switch, varactor and MIM cells, the spiral model, TopMetal2 routes with their resistance, inductance and capacitance, the kit's rppd and cap_cmim devices, and transistor-level gate drivers. The sparam and fine benches of doc/benches.rst measure every candidate. This page gives the chosen candidate's sizes and figures on the corrected spiral model, how its spirals, routes and delay arms were sized, its faults and mismatch, and the earlier sweep of candidates that chose it. Each table names the command that made it.

Every candidate is the subcircuit ``ttd`` with the line's ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - IN, OUT
     - RF input and output, 50 ohm, 0 V DC
   * - B1, B2, B3
     - coarse bits of 11, 22 and 22 ps, high selects the delay arm
   * - VTUNE
     - fine control, 0 V to VDD
   * - VDD, VSS
     - gate-driver supply and ground

Running the study
-----------------

Run ``make`` first. It builds the ``suwline`` command, whose ``spiral`` subcommand sizes every spiral of the study, and writes the spiral model ``build/models/inductor2.spice``. ``make study`` then runs every candidate of ``study/line.toml`` at every corner, one ngspice thread per run, on ``WORKERS`` parallel runs (every core unless you set it). It goes on with three candidates with fourteen fine cells, the faults of the chosen and the best plain-arm candidate, and the chosen candidate's intercept, mismatch and supply runs. Each step first draws each switch width with ``suwline --switches`` and extracts it with ``signoff extract study/cells.toml``. It then extracts the signed-off varactor and MIM arrays and measures each switch with the switch bench at tt. The runs and their logs go to ``build/study/runs`` and the figures to ``build/study/results.csv``.

``build/venv/bin/python3 -m suwline.topology`` (with ``PYTHONPATH=python``, and build/venv/bin first on PATH as ``make study`` sets it) takes these options:

.. list-table::
   :header-rows: 1

   * - Option
     - Effect
   * - ``--workers N``
     - parallel runs, each one ngspice thread
   * - ``--run-timeout SECONDS``
     - stop an ngspice run that takes longer, and take it as failed, 3600 s unless given
   * - ``--only NAME...``
     - only these candidates
   * - ``--corners CORNER...``
     - only these corners, in this order
   * - ``--fine-cells N``
     - fine cells of the chosen candidates, in place of the parameter set's
   * - ``--faults NAME...``
     - every fault of the study on these candidates
   * - ``--screen``
     - every candidate at tt first, then the other corners only for those that pass at tt
   * - ``--intercept CORNER``
     - the iip3 bench on the chosen candidate, its transients spread over the workers
   * - ``--set NAME=VALUE...``
     - change values of ``study/line.toml`` for this run, each named by its dotted path, such as ``line.delay_arm.trombone_bit_11.cell_capacitance_ff=110.5``
   * - ``--sizes``
     - print the chosen candidate's spiral roles and fill as the ``[chosen]`` tables of ``study/line.toml``, and run nothing
   * - ``--results FILE``
     - the table of figures to write, ``build/study/results.csv`` unless given
   * - ``--report``
     - print the tables of ``results.csv`` and run nothing

A run that an earlier pass finished is not run again, so give each trial of ``--set`` its own ``--results`` file. Every run writes the chosen candidate's schematic for ``signoff sim`` and warns when its spirals or fill differ from the ``[chosen]`` tables on record. The study does not run in CI. If a call of ``suwline spiral`` fails, the run that needed it is written to the results as a failed run with the command's message, and ``--report`` refuses the table.

How the runs are made
~~~~~~~~~~~~~~~~~~~~~

spicelib's runner starts every ngspice run of the study, at most ``--workers`` at once. Each run has a folder of its own with its deck ``deck.sp`` and a ``.spiceinit`` that sets ``num_threads=1`` and loads the kit's OSDI models. spicelib copies the deck to ``run.sp`` and runs ``ngspice -b -o run.log -r run.raw run.sp`` in the folder, with ``OMP_NUM_THREADS=1``. It finds ngspice on PATH, as signoff and the tests do. spicelib would add ``-D ngbehavior=kiltpsa`` by default, and the study leaves it out, because the kit's models and the benches follow ngspice's own rules. A sampled run of the chosen candidate showed one thread in every ngspice, where the same deck without ``num_threads=1`` ran on two.

A run fails when ngspice exits with an error, when its log holds an error line, or when it passes its time-out, at which point the runner stops that ngspice by its process id. An error line is one that ``NGSPICE_ERROR`` in ``python/suwline/post.py`` matches, the pattern that the command benches and the Python tests judge their ngspice runs by as well. A failed run is printed as FAILED with its reason and written to the results as an ``error`` row with that reason and no figures. The study goes on with the other runs and exits with an error at the end. A later pass runs it again, and ``--report`` refuses the table while its ``error`` row stays. spicelib renames the log of a run that exited with an error to ``run.fail``, and the console of every run goes to ``run.exe.log``. spicelib's own clean-up would end every process named ngspice on the machine, other engineers' runs included, so the study switches it off.

The rppd runs of the shunt corners are plain operating points in batch, so ngspice writes them to ``run.raw`` and spicelib's raw reader takes the current from it. The bench runs write their wrdata files and are read by the benches' own post-scripts, as under signoff. ``tests/python/test_topology.py`` checks the command line and the thread settings, the raw file of a 300 ohm resistor, and a run that exits with an error, one that writes an error to its log and one stopped at a time-out of 2 s, each reported as failed and kept out of the tables.

Through this runner, both benches of shunted_w100_r300_f14 at tt, ``--workers 2 --only shunted_w100_r300 --fine-cells 14 --corners tt``, printed the same figures to all six digits as the earlier runner had written to ``build/study/results.csv``. The call took 65 s with two workers on three cores, the switches' preparation included. No other run of the study was repeated.

The candidates
--------------

Every candidate comes from one parameter set, ``study/line.toml``. The code that turns it into netlists is ``python/suwline/topology.py``, and the line's generators read the chosen candidate's sizes from its ``[chosen]`` tables. A candidate is named by its arms, its series switch width, its junction shunt and, where it differs from the parameter set, its fine cells, for example ``shunted_w100_r300_f14``.

.. list-table:: The parts of every candidate
   :header-rows: 1

   * - Part
     - Drawn as
   * - Series switches, four per bit
     - the switch generator at the candidate's width in fingers of 5 um, extracted with Magic (resistance and capacitance)
   * - Arm shunt switches (shunted arms), four per bit
     - the same generator at 25 um, grounding both ends of the unused arm
   * - Gate levels
     - two inverters per bit on VDD (sg13_lv_pmos 2 um and sg13_lv_nmos 1 um), whose outputs drive the two arms' switches and shunts
   * - Junction shunts
     - the kit's rppd, 2 um wide, at each junction node. The candidate's value is its resistance at slow_hot, where the match is worst. The kit's rppd is 1.097 times its typical value there, so a 300 ohm shunt is drawn for 273 ohm at tt
   * - Spirals
     - the spiral model (``inductor2``), each instance with the drawn sizes and the partial-sum inductance that ``suwline spiral`` prints for it, sized by its model inductance at 6 GHz (see Sizing the spirals)
   * - Routes
     - a TopMetal2 route at each end of every spiral, with its resistance, inductance and capacitance to the Metal1 shield, at the length that the floorplan gives (see Routes)
   * - Junction sections
     - a constant-k section with L = Z0^2 Cj, half on each side of the junction node, with Cj from the plan's budget over the extracted switch figures, the spiral ends and the routes
   * - Delay-arm cells
     - cells of L = Z0^2 C at 6 GHz with C per node, each node made up of the two spiral ends, the two routes and a cap_cmim fill, and a half section of Z0^2 (Cj + C)/2 at each end of the arm
   * - Fine cells
     - a node of the extracted varactor array with the MIM array on its tuning node, fed from VTUNE through a 20 kohm rppd, and a section of Z0^2 sqrt(Clow Chigh)

.. list-table:: Extracted switches at tt, from the switch bench on each ``build/study/extracted/switch_wW.spice``
   :header-rows: 1

   * - Width
     - On resistance
     - A to VSS
     - B to VSS
     - A to B, off
   * - 25 um
     - 28.2 ohm
     - 9.8 fF
     - 9.6 fF
     - 8.0 fF
   * - 75 um
     - 9.55 ohm
     - 24.1 fF
     - 23.7 fF
     - 24.4 fF
   * - 100 um
     - 7.21 ohm
     - 32.6 fF
     - 29.5 fF
     - 32.6 fF
   * - 125 um
     - 5.80 ohm
     - 38.4 fF
     - 37.9 fF
     - 40.8 fF
   * - 150 um
     - 4.87 ohm
     - 46.9 fF
     - 43.7 fF
     - 49.0 fF
   * - 200 um
     - 3.72 ohm
     - 61.2 fF
     - 57.8 fF
     - 65.4 fF

Every run of the study draws, extracts and measures the switches again, and the runs on this page read the figures above. The W = 150 um switch reads the signed-off figures of doc/primitives.rst. The study's own ngspice header agrees with signoff's. The nominal run of the mismatch command (see Mismatch) reads a fine margin of 3.1656 ps on the chosen candidate, and the study reads 3.1656 ps.

Sizing the spirals
------------------

Each section of the line needs an inductance at 6 GHz, and its spiral gives that inductance together with the route at each of its ends. The study takes the section's inductance less the two routes' inductance at 6 GHz as the spiral's target and asks ``suwline spiral --at-6ghz-ph TARGET`` for the spiral whose model inductance at 6 GHz comes nearest it, in steps of 0.1 um of outer side. A route's length depends on the spiral's outer side, so the two are sized in turn until the side stays put, which takes two or three calls. The spiral's capacitance at each end is the command's ``end_ff``, and its instance is the command's instance line. That line carries ``ldc``, the inductance that the model needs: the partial sum over the drawn bars from pad edge to pad edge. The model's inductance falls with frequency through its skin-effect branch, so every spiral is drawn with a partial sum 4 to 8 % above its target at 6 GHz, the most on the narrowest traces.

Two turns of 8 um TopMetal2 with 2 um spacing reach no lower than 216.9 pH at 6 GHz, at the smallest outer side that the generator draws. A role whose target lies below that narrows its trace in steps of 1 um, down to 4 um, and takes one turn of 8 um below the reach of every two-turn trace. The narrower trace keeps a small spiral's end capacitance low, where one turn would roughly double it. The delay arms start from a wider trace, 12 um, because their resistance sets the S21 spread (see Levers).

.. list-table:: Spiral roles of the chosen candidate, ``[chosen]`` in study/line.toml, from ``python -m suwline.topology --sizes``
   :header-rows: 1

   * - Role
     - Spirals
     - Section at 6 GHz
     - Spiral target at 6 GHz
     - Turns and trace
     - Outer side
     - Partial sum
     - End capacitance
     - DC resistance
   * - lead_half
     - 1
     - 243.8 pH
     - 216.1 pH
     - 2 of 7 um
     - 60.5 um
     - 228.5 pH
     - 11.6 fF
     - 1.14 ohm
   * - junction
     - 5
     - 487.6 pH
     - 451.6 pH
     - 2 of 8 um
     - 92.7 um
     - 470.0 pH
     - 20.6 fF
     - 1.20 ohm
   * - delay_end_11
     - 2
     - 380.2 pH
     - 348.3 pH
     - 2 of 12 um
     - 95.3 um
     - 359.2 pH
     - 23.3 fF
     - 0.73 ohm
   * - delay_cell_11
     - 1
     - 272.8 pH
     - 244.1 pH
     - 2 of 8 um
     - 67.7 um
     - 256.5 pH
     - 13.7 fF
     - 0.93 ohm
   * - delay_end_22
     - 4
     - 382.3 pH
     - 350.3 pH
     - 2 of 12 um
     - 95.6 um
     - 361.6 pH
     - 23.4 fF
     - 0.74 ohm
   * - delay_cell_22
     - 6
     - 277.0 pH
     - 248.4 pH
     - 2 of 9 um
     - 71.7 um
     - 259.9 pH
     - 15.0 fF
     - 0.88 ohm
   * - fine_first
     - 1
     - 341.2 pH
     - 310.2 pH
     - 2 of 8 um
     - 76.2 um
     - 324.8 pH
     - 16.1 fF
     - 1.02 ohm
   * - fine_cell
     - 13
     - 194.8 pH
     - 168.6 pH
     - 2 of 6 um
     - 50.7 um
     - 180.9 pH
     - 9.0 fF
     - 1.12 ohm
   * - fine_last
     - 1
     - 97.4 pH
     - 67.8 pH
     - 1 of 8 um
     - 51.3 um
     - 73.3 pH
     - 9.4 fF
     - 0.44 ohm

The roles are the line's spiral cells (``spiral_junction``, for example). lead_half joins IN to the first junction, junction is every lead between bits and every through arm, delay_end and delay_cell are a delay arm's end half sections and cells in trombone_bit_11 and trombone_bit_22, and fine_first, fine_cell and fine_last are the fine section's spirals from the last junction to OUT. Bits 2 and 3 share their sizes, and bit 1 has its own. The 34 spirals take about 0.18 mm2, and about 0.35 mm2 with 30 um of clearance on each.

Routes
------

The route lengths follow from the plan's floorplan rules, 30 um of clearance between spirals and routes that leave a lead side at a right angle for at least 20 um. The study takes this floorplan for every link between two spirals:

- The spirals of a chain alternate from one side of a route channel to the other, with their lead sides facing it. Spirals on one side keep 30 um between their traces.
- A route leaves a spiral's pad at a right angle for 20 um, from the edge of the inductor marker where the spiral's partial sum ends. It then jogs along the channel to the next spiral's pad and enters it at a right angle for another 20 um. The two legs run the same way and the jog lies between them.
- The jog between neighbours of outer sides Da and Db is half the pitch of one side, ((Da + Db)/2 + 30 um)/2, less half the distance between each one's two pads. That distance is the turns times the trace pitch, 20 um for two turns of 8 um.
- Each spiral owns half of each link at its ends, a leg and a share of (D + 30 um)/4 less half its pad distance of the jog, so the shares of two neighbours add up to their link's jog. A junction node, a delay-arm node and a fine node sit at the middle of their link, and the switches sit in the jog between the two halves.

The route's inductance is half that of the whole link, every bar with itself and with every other bar by ``mutual_inductance`` of python/suwline/inductance.py. Its resistance is TopMetal2's 0.011 ohm per square with the metal's tc1 of 0.00353, with the spiral model's skin-effect branch per ohm of DC resistance. Its capacitance is the area and the two edges over the Metal1 shield, with the spiral model's constants (0.03731 fF/um2 and 0.03914 fF/um per edge, from ``capacitance_farad`` and ``fringe_per_edge`` in src/primitives/spiral.rs). The netlist draws each route as the subcircuit ``study_route``, its series branch with half its capacitance at each end.

.. list-table:: Route at each end of a spiral of each role
   :header-rows: 1

   * - Role
     - Leg and jog share
     - Resistance at 27 C
     - Inductance at 6 GHz
     - Capacitance
   * - lead_half
     - 20 and 13.6 um
     - 46 mohm
     - 13.9 pH
     - 3.6 fF
   * - junction
     - 20 and 20.7 um
     - 56 mohm
     - 18.0 pH
     - 4.4 fF
   * - delay_end_11, delay_end_22
     - 20 and 17.3 um
     - 51 mohm
     - 16.0 pH
     - 4.0 fF
   * - delay_cell_11, delay_cell_22
     - 20 and 14.4 um
     - 47 mohm
     - 14.3 pH
     - 3.7 fF
   * - fine_first
     - 20 and 16.6 um
     - 50 mohm
     - 15.5 pH
     - 4.0 fF
   * - fine_cell
     - 20 and 12.2 um
     - 44 mohm
     - 13.1 pH
     - 3.5 fF
   * - fine_last
     - 20 and 15.3 um
     - 49 mohm
     - 14.8 pH
     - 3.8 fF

Each section therefore carries 26 to 36 pH of route, against the 15.3 pH of the ideal allowance that the study used before. That allowance was 43 to 58 % of these routes, where the design review's finding T4 estimated a third to a half. The floorplan leaves out the coupling between neighbouring spirals and routes, the bends' own corrections, and the few micrometres of switch in the jog, which the route keeps as metal. The line's extraction carries the coupling. At 30 um of clearance, neighbours couple by about 2 %, which can raise a chain's cell inductance by about 4 % and its cell delay by about 2 %.

Junction and fine nodes
-----------------------

With arm shunt switches, the on shunt switch grounds the unused arm's end, so the off series switch's 32.6 fF from A to B lands on the junction in full (design review, T5). The junction then carries both sides of the on switch and the near side of the off switch (3 x 31.0 fF), the grounded coupling of 32.6 fF and the off shunt switch's side twice (2 x 9.7 fF), 145.0 fF in all. Two junction spiral ends of 20.6 fF and two routes of 4.4 fF bring it to 195.0 fF, which takes 487.6 pH. The review's estimate, 187 fF and 467 pH, left out the routes. Plain arms keep the coupling in series with the unused arm's node.

The fine nodes swing from 58.3 to 104.2 fF with 194.8 pH. That is the extracted varactor's 33.8 to 82.3 fF through the 2 pF MIM, two fine_cell spiral ends of 9.0 fF and two routes of 3.5 fF.

Sizing the delay arms
---------------------

A bit's step is the delay of the code that sets the bit alone less that of code 000, at 6 GHz. The fine bench's post-script gives the delay of each state, and the study records each bit's step as the mean of the two fine ends (``bit_steps`` in python/suwline/topology.py, ``bit1_step_ps`` to ``bit3_step_ps`` in the results). The sparam bench's ``code_error_ps`` is the largest deviation of any code's delay over code 000 from the code table, at either fine end (``code_error`` in python/suwline/sparam.py). A step of n cells is about n Z0 C, so each arm's cell capacitance C was the lever, with the cells' inductance Z0^2 C and the end half sections following it. Bits 2 and 3 are one cell, trombone_bit_22, and share one C. Bit 1 has its own.

.. list-table:: Sizing attempts at tt, shunted_w100_r300_f14
   :header-rows: 1

   * - Attempt
     - C of bit 1, bits 2 and 3
     - Delay-arm trace
     - Bit 1 step
     - Bit 2 step
     - Bit 3 step
     - Code error
   * - 1, n Z0 C = step
     - 110.0 and 110.0 fF
     - 8 um
     - 10.68 ps
     - 21.46 ps
     - 21.43 ps
     - 1.65 ps
   * - 2, scaled by the shortfall
     - 113.2 and 112.8 fF
     - 8 um
     - 11.00 ps
     - 22.04 ps
     - 22.00 ps
     - 0.32 ps
   * - 3, after the trace lever
     - 109.1 and 110.8 fF
     - 12 um
     - 10.96 ps
     - 22.03 ps
     - 22.01 ps
     - 0.29 ps

Attempt 3 is the chosen sizing. Every code then lies within 0.29 ps of the code table at tt, at both fine ends. The steps themselves depend on the fine end. At fine low, bits 1, 2 and 3 step 10.99, 21.83 and 21.72 ps, and at fine high 10.94, 22.23 and 22.29 ps. The fine section's impedance differs between its ends, and its reflection meets those of the junctions at a phase that the bit's own step changes. An arm's C moves both ends together, so it can centre a step between its two fine ends but cannot narrow the 0.57 ps between them. The code error at tt cannot fall much below about 0.29 ps this way.

Each attempt is one run of both benches at tt, ``python -m suwline.topology --workers 2 --only shunted_w100_r300 --fine-cells 14 --corners tt --results build/study/attempts/NAME.csv --set ...``. Attempts 1 and 2 ran before the delay arms had a trace of their own, so you repeat them with ``line.delay_arm_width_um=8`` and the two capacitances, ``line.delay_arm.trombone_bit_11.cell_capacitance_ff`` and ``line.delay_arm.trombone_bit_22.cell_capacitance_ff``. Attempt 3 is ``study/line.toml`` as it stands.

The chosen candidate
--------------------

shunted_w100_r300_f14 stays chosen: arm shunt switches, series switches of 100 um, 300 ohm junction shunts at slow_hot and fourteen fine cells. On the corrected model, with the routes and the re-sized spirals and delay arms, it passes every row at every corner with the study's margins.

.. list-table:: Chosen sizes, ``[chosen]`` in study/line.toml and ``design`` in python/suwline/topology.py
   :header-rows: 1

   * - Item
     - Size
   * - Series switches
     - sg13_lv_nmos W = 100 um in 20 fingers, L = 0.13 um, 12 kohm rppd gate resistor
   * - Arm shunt switches
     - W = 25 um in 5 fingers, on both ends of each arm
   * - Junction shunts
     - rppd 2 um wide, 300 ohm at slow_hot (273 ohm at tt), at both junctions of every bit
   * - Junction sections
     - 195.0 fF per junction node, 487.6 pH at 6 GHz, half on each side
   * - Delay arm of trombone_bit_11
     - 2 cells of 109.1 fF and 272.8 pH, a cap_cmim fill of 64.4 fF on each node
   * - Delay arm of trombone_bit_22
     - 4 cells of 110.8 fF and 277.0 pH, a cap_cmim fill of 64.6 fF on the nodes beside the end half sections and 73.3 fF on the nodes between cells
   * - Fine cells
     - 14, each of 194.8 pH at 6 GHz and one default MOS capacitance array per node
   * - Varactor
     - mos_capacitance_array default, 16.5 um of gate, L = 0.3 um
   * - MIM
     - mim_capacitor_array default, 2.08 pF, on each fine tuning node, fed from VTUNE through 20 kohm of rppd
   * - Spirals and routes
     - the nine roles and their routes above

In trombone_bit_11 both nodes lie beside an end half section, so the 74.2 fF fill of a node between two cells that ``--sizes`` prints for it is not drawn.

.. list-table:: Chosen candidate at each corner, ``build/study/results.csv``
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row
   * - Range at 6 GHz
     - 69.7 ps
     - 71.4 ps
     - 68.2 ps
     - at least 55 ps
   * - Variation
     - 9.7 %
     - 8.7 %
     - 11.7 %
     - at most 15 %
   * - Worst S11
     - -21.4 dB
     - -21.2 dB
     - -21.2 dB
     - at most -10 dB
   * - Worst S22
     - -14.2 dB
     - -13.7 dB
     - -13.3 dB
     - at most -10 dB
   * - S21 spread at 10 GHz
     - 2.05 dB
     - 2.53 dB
     - 1.74 dB
     - at most 3 dB
   * - Fine range
     - 14.52 ps
     - 13.93 ps
     - 14.86 ps
     -
   * - Largest step
     - 11.35 ps
     - 11.73 ps
     - 11.01 ps
     -
   * - Fine margin
     - 3.17 ps
     - 2.20 ps
     - 3.85 ps
     - at least 0 ps
   * - Code error
     - 0.29 ps
     - 2.07 ps
     - 2.32 ps
     - none
   * - Insertion loss at 10 GHz, worst state
     - 14.3 dB
     - 16.8 dB
     - 13.2 dB
     -

The smallest margins are 0.47 dB on spread at slow_hot, 2.20 ps on fine cover at slow_hot, 3.3 % on variation at fast_cold and 3.3 dB on S22 at fast_cold. The fine range at slow_hot, 13.93 ps, sits just under the plan's design target of 14 ps, while its margin over the measured largest step stays 2.20 ps.

``python -m suwline.topology --workers 4 --only shunted_w100_r300 --fine-cells 14`` made the table, six runs in 63 s on four workers (3.0 CPU-minutes).

.. list-table:: Steps of each bit at 6 GHz, fine low and fine high
   :header-rows: 1

   * - Corner
     - Bit 1
     - Bit 2
     - Bit 3
     - Code error
   * - tt
     - 10.99 and 10.94 ps
     - 21.83 and 22.23 ps
     - 21.72 and 22.29 ps
     - 0.29 ps
   * - slow_hot
     - 11.38 and 11.20 ps
     - 23.06 and 22.62 ps
     - 22.93 and 22.93 ps
     - 2.07 ps
   * - fast_cold
     - 10.51 and 10.61 ps
     - 20.57 and 21.62 ps
     - 20.83 and 21.62 ps
     - 2.32 ps

At slow_hot every step is 3 to 4 % long and at fast_cold 3 to 4 % short. Each delay-arm node takes about 60 % of its capacitance from its cap_cmim fill, which the kit's wcs and bcs corners move by about 10 %, and the switches and varactors move with the process. The code table has no row yet. If it gets the 5.5 ps row that doc/benches.rst proposes, the chosen candidate meets it at every corner.

Levers
~~~~~~

No row fell inside the study's margins on attempt 2. The S21 spread at slow_hot, which the design review called the row to watch (T5), read 2.97 dB there against its 3 dB row, so the delay arms' trace width was tried next. Each delay arm adds spirals and routes to the path that its through arm does not, and their resistance sets most of the spread. Every lever run is the chosen candidate at every corner, before the arms were trimmed again, with ``--set`` of the trace and attempt 2's capacitances.

.. list-table:: Delay-arm trace, with 113.2 and 112.8 fF of cell capacitance
   :header-rows: 1

   * - Delay-arm trace
     - Spread at slow_hot
     - Variation, worst corner
     - Fine margin, worst corner
     - Steps at tt
     - Code error at tt
   * - 8 um, attempt 2
     - 2.97 dB
     - 12.1 % (fast_cold)
     - 2.29 ps (slow_hot)
     - 11.00, 22.04, 22.00 ps
     - 0.32 ps
   * - 10 um, cells 9 um
     - 2.67 dB
     - 11.7 % (fast_cold)
     - 2.05 ps (slow_hot)
     - 11.22, 22.24, 22.21 ps
     - 0.82 ps
   * - 12 um, cells 9 and 8 um
     - 2.54 dB
     - 11.5 % (fast_cold)
     - 1.85 ps (slow_hot)
     - 11.41, 22.43, 22.40 ps
     - 1.41 ps

The cells cannot take the wider trace, because two turns of 10 um do not reach below 270 pH, so they narrow to 9 um (8 um for bit 1, whose cell is smaller) by the sizing rule. The end half sections take the full width. The wider ends carry more capacitance at the arm's ends, outside the fill, which lengthens every step, and attempt 3 trimmed the arms back. The 12 um trace was kept. It bought 0.43 dB of spread margin at slow_hot, variation and match held or improved, and the fine margin at slow_hot fell by 0.09 ps to 2.20 ps. You repeat the first row with ``--set line.delay_arm_width_um=8 line.delay_arm.trombone_bit_11.cell_capacitance_ff=113.2 line.delay_arm.trombone_bit_22.cell_capacitance_ff=112.8`` and the others with the first setting at 10 and 12.

A second run at slow_hot with every route's resistance set to a micro-ohm, and nothing else changed, read a spread of 2.23 dB against 2.53 dB. So the routes' resistance adds 0.31 dB of spread at slow_hot, somewhat more than the 0.2 dB that the design review estimated. It also adds 1.5 % of variation there (8.7 % against 7.2 %) and 0.7 dB of loss. This diagnostic came from a one-off script that wrote every route instance with that resistance and ran ``candidate_run`` on it, 43 s. It is not part of ``make study``.

Faults
------

Each fault was planted in the chosen candidate at tt, ``python -m suwline.topology --workers 4 --fine-cells 14 --faults shunted_w100_r300 --corners tt``, twelve runs in 106 s on four workers (5.9 CPU-minutes). A shorted switch is a 0.1 ohm strap from its drain to its source. The halved varactor keeps the extracted cell's wiring and halves its devices' widths and diffusions. The faults were not rerun at slow_hot and fast_cold, and those of plain_w100_r300_f14 were not rerun at all.

.. list-table:: Faults of shunted_w100_r300_f14 at tt
   :header-rows: 1

   * - Fault
     - Range
     - S11
     - S22
     - Variation
     - Spread
     - Fine margin
     - Rows failed
   * - delay-arm entry switch of bit 1 shorted
     - 70.1 ps
     - -4.6 dB
     - -12.6 dB
     - 12.7 %
     - 8.77 dB
     - 1.09 ps
     - s11, s21_spread
   * - delay-arm entry switch of bit 2 shorted
     - 65.4 ps
     - -10.7 dB
     - -10.8 dB
     - 13.8 %
     - 8.10 dB
     - -3.26 ps
     - fine_cover, s21_spread
   * - delay-arm entry switch of bit 3 shorted
     - 64.6 ps
     - -15.4 dB
     - -8.5 dB
     - 16.7 %
     - 7.87 dB
     - -2.86 ps
     - fine_cover, variation, s22, s21_spread
   * - through-arm entry switch of bit 2 shorted
     - 68.7 ps
     - -10.3 dB
     - -11.3 dB
     - 22.1 %
     - 10.79 dB
     - -1.72 ps
     - fine_cover, variation, s21_spread
   * - delay arm's entry shunt switch of bit 2 shorted
     - 77.6 ps
     - -8.7 dB
     - -8.4 dB
     - 27.6 %
     - 51.66 dB
     - -4.15 ps
     - fine_cover, variation, s11, s22, s21_spread
   * - every varactor at half its width
     - 65.3 ps
     - -21.8 dB
     - -10.9 dB
     - 8.6 %
     - 1.60 dB
     - -1.08 ps
     - fine_cover

As before, no single shorted coarse switch fails the range row. The range stays between 64.6 and 77.6 ps at tt. Every short fails the S21 spread row, by 7.9 to 51.7 dB of spread against at most 3 dB, so the spread row still catches every short tried. The bit 2 short fails the fine cover row as well, and now passes the variation row at 13.8 %. The halved varactor fails the fine cover row with -1.08 ps, the plan's planted fault against spec:fine_cover. For the line's configuration, the range entry of the switch-short fault stays a listed miss, and the entries against spec:s21_spread stand beside it.

Mismatch
--------

``signoff sim study/topology.toml fine --corner tt --schematic --samples 40 -j 4 -D candidate=shunted_w100_r300_f14`` ran the fine bench on 40 fixed-seed mismatch samples of the chosen candidate at tt, with signoff's own header and ``build/study/netlists/shunted_w100_r300_f14/ttd.spice`` as the schematic of ``ttd``. It took 191 s on four cores (11.4 CPU-minutes).

.. list-table:: Fine bench at tt, 40 mismatch samples
   :header-rows: 1

   * - Figure
     - Nominal
     - Samples
     - Sigma
   * - Fine margin
     - 3.166 ps
     - 3.142 to 3.213 ps
     - 0.016 ps
   * - Fine range
     - 14.517 ps
     - 14.506 to 14.552 ps
     - 0.011 ps
   * - Largest step
     - 11.351 ps
     - 11.326 to 11.375 ps
     - 0.012 ps

Mismatch moves the fine margin by hundredths of a picosecond, because the varactors' mismatch averages over fourteen cells. The row fine_cover_mc is met in every sample, by 3.142 ps in the worst.

Timing
------

Every step ran with one ngspice thread per run, beside other engineers' runs on the same eight cores.

.. list-table:: Time of each step
   :header-rows: 1

   * - Step
     - Wall time
     - CPU time
   * - Draw, extract and measure the switches (every run starts with it)
     - 7 s
     - 0.3 minutes
   * - One sizing attempt, both benches at tt on two workers
     - 45 to 48 s
     - 1.1 minutes
   * - Chosen candidate, both benches at three corners on four workers
     - 63 to 76 s
     - 3.0 and 3.5 minutes in the two runs timed for it
   * - Five shorts and the halved varactor at tt on four workers
     - 106 s
     - 5.9 minutes
   * - 40 mismatch samples of the fine bench, ``-j 4``
     - 191 s
     - 11.4 minutes
   * - ``--sizes``
     - 5 s
     - 0.2 minutes
   * - tests/python/test_topology.py
     - 2 s
     -

Earlier results on the previous spiral model
--------------------------------------------

The results in this section were not rerun. They come from the study's earlier runs, whose spirals were sized by the modified Wheeler expression at their DC inductance, with an ideal 15.3 pH route allowance in series with each spiral and no route resistance or capacitance. That model read 14 to 16 % above the drawn partial sum, and its junction budget took the off switch's coupling in series with the unused arm. The sweep chose shunted_w100_r300_f14, which the sections above have re-sized and rerun. The other 59 candidates and the two other fourteen-cell candidates were sized on the old model and have not been rerun, so their figures compare candidates with one another but do not give their figures on the corrected model. The chosen candidate's own earlier figures, its reflection budget, its variation split and its comparison with the plan's behavioural model are superseded and were dropped from this page.

Candidate sweep
~~~~~~~~~~~~~~~

The candidates cover shunted and plain arms, series widths of 75, 100, 125, 150 and 200 um, and junction shunts of none, 250, 300, 400, 500 and 800 ohm, 60 in all, with twelve fine cells. Every candidate ran at all three corners. The tables are ``worst_table`` of python/suwline/topology.py over the earlier ``build/study/results.csv``, which ``python -m suwline.topology --report`` prints with one table per corner after it.

.. list-table:: Candidates with twelve fine cells, worst figure over the three corners
   :header-rows: 1

   * - Candidate
     - Corners
     - Range, ps
     - Variation, %
     - S11, dB
     - S22, dB
     - Spread, dB
     - Fine margin, ps
     - Misses, with the study's margins
   * - shunted_w75_r0
     - 3
     - 61.12 (fast_cold)
     - 23.18 (slow_hot)
     - -6.84 (slow_hot)
     - -7.02 (slow_hot)
     - 2.48 (slow_hot)
     - -3.65 (slow_hot)
     - margin_ps -1.826 at tt, variation_pct 18.52 at tt, s11_db -8.213 at tt, s22_db -7.966 at tt, margin_ps -3.649 at slow_hot, variation_pct 23.18 at slow_hot, s11_db -6.838 at slow_hot, s22_db -7.02 at slow_hot, margin_ps -0.3416 at fast_cold, variation_pct 15.51 at fast_cold, s11_db -9.1 at fast_cold, s22_db -8.493 at fast_cold
   * - shunted_w75_r250
     - 3
     - 62.83 (fast_cold)
     - 9.29 (slow_hot)
     - -20.55 (slow_hot)
     - -14.34 (slow_hot)
     - 2.36 (slow_hot)
     - 0.09 (slow_hot)
     - margin_ps 0.09494 at slow_hot
   * - shunted_w75_r300
     - 3
     - 62.88 (fast_cold)
     - 10.43 (slow_hot)
     - -17.52 (slow_hot)
     - -13.18 (slow_hot)
     - 2.40 (slow_hot)
     - -0.36 (slow_hot)
     - margin_ps -0.3641 at slow_hot
   * - shunted_w75_r400
     - 3
     - 62.79 (fast_cold)
     - 12.15 (slow_hot)
     - -14.44 (slow_hot)
     - -11.64 (slow_hot)
     - 2.43 (slow_hot)
     - -1.02 (slow_hot)
     - margin_ps -1.016 at slow_hot
   * - shunted_w75_r500
     - 3
     - 62.64 (fast_cold)
     - 13.44 (slow_hot)
     - -12.82 (slow_hot)
     - -10.72 (slow_hot)
     - 2.45 (slow_hot)
     - -1.45 (slow_hot)
     - margin_ps -1.453 at slow_hot, variation_pct 13.44 at slow_hot, s22_db -10.72 at slow_hot
   * - shunted_w75_r800
     - 3
     - 62.24 (fast_cold)
     - 16.60 (slow_hot)
     - -10.48 (slow_hot)
     - -9.35 (slow_hot)
     - 2.47 (slow_hot)
     - -2.18 (slow_hot)
     - margin_ps 0.3785 at tt, margin_ps -2.181 at slow_hot, variation_pct 16.6 at slow_hot, s11_db -10.48 at slow_hot, s22_db -9.347 at slow_hot
   * - shunted_w100_r0
     - 3
     - 62.47 (fast_cold)
     - 17.37 (slow_hot)
     - -8.13 (slow_hot)
     - -8.22 (slow_hot)
     - 2.25 (slow_hot)
     - -2.43 (slow_hot)
     - margin_ps -1.618 at tt, variation_pct 14.76 at tt, s11_db -9.541 at tt, s22_db -9.161 at tt, margin_ps -2.427 at slow_hot, variation_pct 17.37 at slow_hot, s11_db -8.135 at slow_hot, s22_db -8.218 at slow_hot, margin_ps -0.536 at fast_cold, s11_db -10.46 at fast_cold, s22_db -9.664 at fast_cold
   * - shunted_w100_r250
     - 3
     - 62.40 (fast_cold)
     - 10.84 (fast_cold)
     - -17.57 (fast_cold)
     - -13.49 (fast_cold)
     - 2.26 (slow_hot)
     - 0.65 (fast_cold)
     - margin_ps 0.8084 at slow_hot, margin_ps 0.6526 at fast_cold
   * - shunted_w100_r300
     - 3
     - 62.59 (fast_cold)
     - 9.64 (fast_cold)
     - -20.30 (fast_cold)
     - -14.35 (fast_cold)
     - 2.28 (slow_hot)
     - 0.48 (slow_hot)
     - margin_ps 0.4787 at slow_hot
   * - shunted_w100_r400
     - 3
     - 62.71 (fast_cold)
     - 8.56 (slow_hot)
     - -17.09 (slow_hot)
     - -13.32 (slow_hot)
     - 2.29 (slow_hot)
     - 0.01 (slow_hot)
     - margin_ps 0.01176 at slow_hot
   * - shunted_w100_r500
     - 3
     - 62.73 (fast_cold)
     - 9.42 (slow_hot)
     - -15.04 (slow_hot)
     - -12.27 (slow_hot)
     - 2.29 (slow_hot)
     - -0.38 (slow_hot)
     - margin_ps -0.38 at slow_hot
   * - shunted_w100_r800
     - 3
     - 62.68 (fast_cold)
     - 11.96 (slow_hot)
     - -12.31 (slow_hot)
     - -10.74 (slow_hot)
     - 2.28 (slow_hot)
     - -1.04 (slow_hot)
     - margin_ps 0.7123 at tt, margin_ps -1.039 at slow_hot, s22_db -10.74 at slow_hot
   * - shunted_w125_r0
     - 3
     - 63.41 (fast_cold)
     - 14.44 (slow_hot)
     - -9.29 (slow_hot)
     - -9.29 (slow_hot)
     - 2.19 (slow_hot)
     - -3.77 (slow_hot)
     - margin_ps -1.727 at tt, s11_db -10.67 at tt, s22_db -10.17 at tt, margin_ps -3.766 at slow_hot, variation_pct 14.44 at slow_hot, s11_db -9.286 at slow_hot, s22_db -9.289 at slow_hot, margin_ps -0.1518 at fast_cold, s22_db -10.61 at fast_cold
   * - shunted_w125_r250
     - 3
     - 62.03 (fast_cold)
     - 12.38 (fast_cold)
     - -15.85 (fast_cold)
     - -12.94 (fast_cold)
     - 2.25 (slow_hot)
     - 0.66 (fast_cold)
     - margin_ps 0.7958 at tt, margin_ps 0.8414 at slow_hot, margin_ps 0.6644 at fast_cold
   * - shunted_w125_r300
     - 3
     - 62.26 (fast_cold)
     - 10.96 (fast_cold)
     - -17.97 (fast_cold)
     - -13.60 (fast_cold)
     - 2.26 (slow_hot)
     - 0.95 (slow_hot)
     - margin_ps 0.9524 at slow_hot, margin_ps 0.9563 at fast_cold
   * - shunted_w125_r400
     - 3
     - 62.49 (fast_cold)
     - 9.97 (fast_cold)
     - -19.58 (slow_hot)
     - -14.32 (fast_cold)
     - 2.26 (slow_hot)
     - 0.44 (slow_hot)
     - margin_ps 0.4412 at slow_hot
   * - shunted_w125_r500
     - 3
     - 62.62 (fast_cold)
     - 9.92 (fast_cold)
     - -17.08 (slow_hot)
     - -13.62 (slow_hot)
     - 2.25 (slow_hot)
     - -0.08 (slow_hot)
     - margin_ps -0.07889 at slow_hot
   * - shunted_w125_r800
     - 3
     - 62.83 (fast_cold)
     - 10.23 (fast_cold)
     - -13.92 (slow_hot)
     - -11.96 (slow_hot)
     - 2.24 (slow_hot)
     - -1.15 (slow_hot)
     - margin_ps 0.9309 at tt, margin_ps -1.149 at slow_hot
   * - shunted_w150_r0
     - 3
     - 63.92 (fast_cold)
     - 16.21 (fast_cold)
     - -10.32 (slow_hot)
     - -10.28 (slow_hot)
     - 2.18 (slow_hot)
     - -3.44 (slow_hot)
     - margin_ps -1.919 at tt, variation_pct 15.22 at tt, margin_ps -3.444 at slow_hot, variation_pct 16.09 at slow_hot, s11_db -10.32 at slow_hot, s22_db -10.28 at slow_hot, margin_ps -0.6691 at fast_cold, variation_pct 16.21 at fast_cold
   * - shunted_w150_r250
     - 3
     - 61.74 (fast_cold)
     - 14.42 (fast_cold)
     - -14.95 (fast_cold)
     - -12.49 (fast_cold)
     - 2.29 (slow_hot)
     - 0.51 (slow_hot)
     - margin_ps 0.8795 at tt, variation_pct 13.19 at tt, margin_ps 0.5059 at slow_hot, margin_ps 0.9647 at fast_cold, variation_pct 14.42 at fast_cold
   * - shunted_w150_r300
     - 3
     - 61.96 (fast_cold)
     - 14.07 (fast_cold)
     - -15.19 (slow_hot)
     - -13.00 (fast_cold)
     - 2.29 (slow_hot)
     - 0.64 (slow_hot)
     - margin_ps 0.6428 at slow_hot, variation_pct 14.07 at fast_cold
   * - shunted_w150_r400
     - 3
     - 62.24 (fast_cold)
     - 13.66 (fast_cold)
     - -15.25 (slow_hot)
     - -13.43 (fast_cold)
     - 2.29 (slow_hot)
     - 0.52 (slow_hot)
     - margin_ps 0.5239 at slow_hot, variation_pct 13.66 at fast_cold
   * - shunted_w150_r500
     - 3
     - 62.42 (fast_cold)
     - 13.41 (fast_cold)
     - -15.22 (slow_hot)
     - -13.61 (fast_cold)
     - 2.28 (slow_hot)
     - 0.14 (slow_hot)
     - margin_ps 0.1365 at slow_hot, variation_pct 13.41 at fast_cold
   * - shunted_w150_r800
     - 3
     - 62.79 (fast_cold)
     - 13.81 (fast_cold)
     - -15.02 (slow_hot)
     - -13.05 (slow_hot)
     - 2.25 (slow_hot)
     - -0.67 (slow_hot)
     - margin_ps 0.602 at tt, variation_pct 13.08 at tt, margin_ps -0.6698 at slow_hot, variation_pct 13.81 at fast_cold
   * - shunted_w200_r0
     - 3
     - 63.49 (fast_cold)
     - 32.95 (slow_hot)
     - -9.54 (fast_cold)
     - -9.82 (fast_cold)
     - 2.54 (slow_hot)
     - -1.58 (slow_hot)
     - margin_ps -0.9973 at tt, variation_pct 28.39 at tt, s11_db -10.25 at tt, s22_db -10.71 at tt, margin_ps -1.581 at slow_hot, variation_pct 32.95 at slow_hot, s11_db -10.27 at slow_hot, margin_ps -1.144 at fast_cold, variation_pct 27.1 at fast_cold, s11_db -9.544 at fast_cold, s22_db -9.824 at fast_cold
   * - shunted_w200_r250
     - 3
     - 61.34 (fast_cold)
     - 29.13 (fast_cold)
     - -11.66 (slow_hot)
     - -10.70 (fast_cold)
     - 2.48 (slow_hot)
     - -0.56 (tt)
     - margin_ps -0.5623 at tt, variation_pct 28.8 at tt, margin_ps -0.5348 at slow_hot, variation_pct 28.58 at slow_hot, margin_ps -0.1305 at fast_cold, variation_pct 29.13 at fast_cold, s22_db -10.7 at fast_cold
   * - shunted_w200_r300
     - 3
     - 61.55 (fast_cold)
     - 28.70 (slow_hot)
     - -11.58 (slow_hot)
     - -10.77 (fast_cold)
     - 2.51 (slow_hot)
     - -0.46 (slow_hot)
     - margin_ps -0.1863 at tt, variation_pct 27.93 at tt, margin_ps -0.4593 at slow_hot, variation_pct 28.7 at slow_hot, margin_ps 0.2187 at fast_cold, variation_pct 27.63 at fast_cold, s22_db -10.77 at fast_cold
   * - shunted_w200_r400
     - 3
     - 61.84 (fast_cold)
     - 28.84 (slow_hot)
     - -11.41 (slow_hot)
     - -10.80 (fast_cold)
     - 2.54 (slow_hot)
     - -0.29 (slow_hot)
     - margin_ps 0.3891 at tt, variation_pct 26.71 at tt, margin_ps -0.2872 at slow_hot, variation_pct 28.84 at slow_hot, margin_ps 0.7765 at fast_cold, variation_pct 25.6 at fast_cold, s22_db -10.8 at fast_cold
   * - shunted_w200_r500
     - 3
     - 62.04 (fast_cold)
     - 28.91 (slow_hot)
     - -11.27 (slow_hot)
     - -10.75 (fast_cold)
     - 2.56 (slow_hot)
     - -0.16 (slow_hot)
     - margin_ps 0.7602 at tt, variation_pct 26.22 at tt, margin_ps -0.1611 at slow_hot, variation_pct 28.91 at slow_hot, variation_pct 24.65 at fast_cold, s22_db -10.75 at fast_cold
   * - shunted_w200_r800
     - 3
     - 62.43 (fast_cold)
     - 30.09 (slow_hot)
     - -10.88 (fast_cold)
     - -10.54 (fast_cold)
     - 2.57 (slow_hot)
     - -0.37 (slow_hot)
     - margin_ps 0.7391 at tt, variation_pct 25.46 at tt, margin_ps -0.3721 at slow_hot, variation_pct 30.09 at slow_hot, s11_db -10.97 at slow_hot, margin_ps 0.998 at fast_cold, variation_pct 24.51 at fast_cold, s11_db -10.88 at fast_cold, s22_db -10.54 at fast_cold
   * - plain_w75_r0
     - 3
     - 60.19 (fast_cold)
     - 23.38 (slow_hot)
     - -6.61 (slow_hot)
     - -6.80 (slow_hot)
     - 2.77 (slow_hot)
     - -3.47 (slow_hot)
     - margin_ps -1.494 at tt, variation_pct 17.9 at tt, s11_db -8.026 at tt, s22_db -7.794 at tt, margin_ps -3.471 at slow_hot, variation_pct 23.38 at slow_hot, s11_db -6.608 at slow_hot, s22_db -6.797 at slow_hot, margin_ps -0.01323 at fast_cold, variation_pct 14.77 at fast_cold, s11_db -8.938 at fast_cold, s22_db -8.311 at fast_cold
   * - plain_w75_r250
     - 3
     - 62.39 (fast_cold)
     - 8.63 (slow_hot)
     - -20.57 (slow_hot)
     - -14.18 (slow_hot)
     - 2.55 (slow_hot)
     - -0.28 (slow_hot)
     - margin_ps -0.2759 at slow_hot
   * - plain_w75_r300
     - 3
     - 62.46 (fast_cold)
     - 9.85 (slow_hot)
     - -17.45 (slow_hot)
     - -13.04 (slow_hot)
     - 2.59 (slow_hot)
     - -0.60 (slow_hot)
     - margin_ps -0.6019 at slow_hot
   * - plain_w75_r400
     - 3
     - 62.38 (fast_cold)
     - 11.73 (slow_hot)
     - -14.31 (slow_hot)
     - -11.53 (slow_hot)
     - 2.65 (slow_hot)
     - -1.10 (slow_hot)
     - margin_ps 0.9072 at tt, margin_ps -1.104 at slow_hot
   * - plain_w75_r500
     - 3
     - 62.20 (fast_cold)
     - 13.06 (slow_hot)
     - -12.67 (slow_hot)
     - -10.59 (slow_hot)
     - 2.68 (slow_hot)
     - -1.47 (slow_hot)
     - margin_ps 0.5117 at tt, margin_ps -1.472 at slow_hot, variation_pct 13.06 at slow_hot, s22_db -10.59 at slow_hot
   * - plain_w75_r800
     - 3
     - 61.72 (fast_cold)
     - 16.01 (slow_hot)
     - -10.32 (slow_hot)
     - -9.19 (slow_hot)
     - 2.72 (slow_hot)
     - -1.99 (slow_hot)
     - margin_ps -0.007944 at tt, s22_db -10.98 at tt, margin_ps -1.988 at slow_hot, variation_pct 16.01 at slow_hot, s11_db -10.32 at slow_hot, s22_db -9.188 at slow_hot
   * - plain_w100_r0
     - 3
     - 61.18 (fast_cold)
     - 17.81 (slow_hot)
     - -7.85 (slow_hot)
     - -7.94 (slow_hot)
     - 2.41 (slow_hot)
     - -2.59 (slow_hot)
     - margin_ps -1.488 at tt, variation_pct 14.46 at tt, s11_db -9.309 at tt, s22_db -8.94 at tt, margin_ps -2.594 at slow_hot, variation_pct 17.81 at slow_hot, s11_db -7.853 at slow_hot, s22_db -7.945 at slow_hot, margin_ps 0.0327 at fast_cold, variation_pct 14.51 at fast_cold, s11_db -10.25 at fast_cold, s22_db -9.418 at fast_cold
   * - plain_w100_r250
     - 3
     - 61.91 (fast_cold)
     - 10.56 (fast_cold)
     - -17.42 (fast_cold)
     - -13.32 (fast_cold)
     - 2.44 (slow_hot)
     - 0.27 (fast_cold)
     - margin_ps 0.742 at tt, margin_ps 0.6983 at slow_hot, margin_ps 0.265 at fast_cold
   * - plain_w100_r300
     - 3
     - 62.13 (fast_cold)
     - 9.58 (fast_cold)
     - -20.09 (fast_cold)
     - -13.99 (fast_cold)
     - 2.45 (slow_hot)
     - 0.39 (slow_hot)
     - margin_ps 0.3906 at slow_hot, margin_ps 0.7228 at fast_cold
   * - plain_w100_r400
     - 3
     - 62.24 (fast_cold)
     - 9.24 (fast_cold)
     - -16.99 (slow_hot)
     - -13.18 (slow_hot)
     - 2.46 (slow_hot)
     - -0.04 (slow_hot)
     - margin_ps -0.0376 at slow_hot
   * - plain_w100_r500
     - 3
     - 62.22 (fast_cold)
     - 9.58 (fast_cold)
     - -14.88 (slow_hot)
     - -12.11 (slow_hot)
     - 2.46 (slow_hot)
     - -0.30 (slow_hot)
     - margin_ps -0.3004 at slow_hot
   * - plain_w100_r800
     - 3
     - 62.01 (fast_cold)
     - 11.67 (slow_hot)
     - -12.10 (slow_hot)
     - -10.54 (slow_hot)
     - 2.45 (slow_hot)
     - -0.84 (slow_hot)
     - margin_ps 0.6072 at tt, margin_ps -0.8389 at slow_hot, s22_db -10.54 at slow_hot
   * - plain_w125_r0
     - 3
     - 61.94 (fast_cold)
     - 17.15 (fast_cold)
     - -8.95 (slow_hot)
     - -8.95 (slow_hot)
     - 2.34 (slow_hot)
     - -2.88 (slow_hot)
     - margin_ps -1.451 at tt, variation_pct 15.52 at tt, s11_db -10.39 at tt, s22_db -9.87 at tt, margin_ps -2.877 at slow_hot, variation_pct 15.61 at slow_hot, s11_db -8.946 at slow_hot, s22_db -8.948 at slow_hot, margin_ps -0.3232 at fast_cold, variation_pct 17.15 at fast_cold, s22_db -10.29 at fast_cold
   * - plain_w125_r250
     - 3
     - 61.56 (fast_cold)
     - 14.90 (fast_cold)
     - -15.69 (fast_cold)
     - -12.93 (fast_cold)
     - 2.44 (slow_hot)
     - -0.26 (fast_cold)
     - margin_ps 0.1947 at tt, margin_ps 0.4534 at slow_hot, margin_ps -0.2562 at fast_cold, variation_pct 14.9 at fast_cold
   * - plain_w125_r300
     - 3
     - 61.82 (fast_cold)
     - 14.20 (fast_cold)
     - -17.80 (fast_cold)
     - -13.64 (fast_cold)
     - 2.44 (slow_hot)
     - 0.09 (fast_cold)
     - margin_ps 0.5535 at tt, margin_ps 0.5701 at slow_hot, margin_ps 0.09386 at fast_cold, variation_pct 14.2 at fast_cold
   * - plain_w125_r400
     - 3
     - 62.04 (fast_cold)
     - 13.63 (fast_cold)
     - -19.56 (slow_hot)
     - -13.86 (fast_cold)
     - 2.43 (slow_hot)
     - 0.23 (slow_hot)
     - margin_ps 0.2319 at slow_hot, margin_ps 0.841 at fast_cold, variation_pct 13.63 at fast_cold
   * - plain_w125_r500
     - 3
     - 62.10 (fast_cold)
     - 13.46 (fast_cold)
     - -16.94 (slow_hot)
     - -13.40 (slow_hot)
     - 2.42 (slow_hot)
     - -0.19 (slow_hot)
     - margin_ps -0.1877 at slow_hot, variation_pct 13.46 at fast_cold
   * - plain_w125_r800
     - 3
     - 62.11 (fast_cold)
     - 13.34 (fast_cold)
     - -13.67 (slow_hot)
     - -11.70 (slow_hot)
     - 2.40 (slow_hot)
     - -0.98 (slow_hot)
     - margin_ps 0.7246 at tt, margin_ps -0.9834 at slow_hot, variation_pct 13.34 at fast_cold
   * - plain_w150_r0
     - 3
     - 62.60 (fast_cold)
     - 22.74 (fast_cold)
     - -9.92 (slow_hot)
     - -9.86 (slow_hot)
     - 2.32 (slow_hot)
     - -4.18 (slow_hot)
     - margin_ps -2.001 at tt, variation_pct 20.17 at tt, s22_db -10.67 at tt, margin_ps -4.177 at slow_hot, variation_pct 19.87 at slow_hot, s11_db -9.919 at slow_hot, s22_db -9.858 at slow_hot, margin_ps -0.4624 at fast_cold, variation_pct 22.74 at fast_cold, s22_db -11 at fast_cold
   * - plain_w150_r250
     - 3
     - 61.34 (fast_cold)
     - 21.61 (fast_cold)
     - -14.75 (fast_cold)
     - -12.72 (fast_cold)
     - 2.45 (slow_hot)
     - 0.03 (fast_cold)
     - margin_ps 0.1966 at tt, variation_pct 18.15 at tt, margin_ps 0.1412 at slow_hot, variation_pct 14.21 at slow_hot, margin_ps 0.03094 at fast_cold, variation_pct 21.61 at fast_cold
   * - plain_w150_r300
     - 3
     - 61.60 (fast_cold)
     - 21.22 (fast_cold)
     - -16.19 (slow_hot)
     - -13.33 (fast_cold)
     - 2.45 (slow_hot)
     - 0.09 (slow_hot)
     - margin_ps 0.3104 at tt, variation_pct 17.88 at tt, margin_ps 0.09369 at slow_hot, variation_pct 14.23 at slow_hot, margin_ps 0.217 at fast_cold, variation_pct 21.22 at fast_cold
   * - plain_w150_r400
     - 3
     - 61.84 (fast_cold)
     - 20.54 (fast_cold)
     - -16.10 (slow_hot)
     - -13.64 (fast_cold)
     - 2.44 (slow_hot)
     - -0.07 (slow_hot)
     - margin_ps 0.4611 at tt, variation_pct 17.52 at tt, margin_ps -0.07338 at slow_hot, variation_pct 14.72 at slow_hot, margin_ps 0.5901 at fast_cold, variation_pct 20.54 at fast_cold
   * - plain_w150_r500
     - 3
     - 61.96 (fast_cold)
     - 20.63 (fast_cold)
     - -16.00 (slow_hot)
     - -13.84 (fast_cold)
     - 2.42 (slow_hot)
     - -0.33 (slow_hot)
     - margin_ps 0.5276 at tt, variation_pct 17.54 at tt, margin_ps -0.3294 at slow_hot, variation_pct 15.34 at slow_hot, margin_ps 0.8759 at fast_cold, variation_pct 20.63 at fast_cold
   * - plain_w150_r800
     - 3
     - 62.14 (fast_cold)
     - 20.93 (fast_cold)
     - -15.05 (slow_hot)
     - -12.72 (slow_hot)
     - 2.40 (slow_hot)
     - -1.20 (slow_hot)
     - margin_ps 0.3001 at tt, variation_pct 18.25 at tt, margin_ps -1.203 at slow_hot, variation_pct 16.61 at slow_hot, variation_pct 20.93 at fast_cold
   * - plain_w200_r0
     - 3
     - 63.57 (fast_cold)
     - 81.20 (fast_cold)
     - -7.59 (fast_cold)
     - -8.59 (fast_cold)
     - 2.43 (slow_hot)
     - -4.21 (slow_hot)
     - margin_ps -4.08 at tt, variation_pct 60.05 at tt, s11_db -8.595 at tt, s22_db -9.882 at tt, margin_ps -4.207 at slow_hot, variation_pct 63.04 at slow_hot, s11_db -9.326 at slow_hot, s22_db -10.98 at slow_hot, margin_ps -3.99 at fast_cold, variation_pct 81.2 at fast_cold, s11_db -7.585 at fast_cold, s22_db -8.589 at fast_cold
   * - plain_w200_r250
     - 3
     - 61.14 (fast_cold)
     - 65.17 (slow_hot)
     - -11.51 (slow_hot)
     - -10.55 (fast_cold)
     - 2.46 (slow_hot)
     - -0.60 (slow_hot)
     - margin_ps -0.5648 at tt, variation_pct 47.1 at tt, margin_ps -0.5978 at slow_hot, variation_pct 65.17 at slow_hot, margin_ps -0.2308 at fast_cold, variation_pct 65.04 at fast_cold, s22_db -10.55 at fast_cold
   * - plain_w200_r300
     - 3
     - 61.38 (fast_cold)
     - 66.82 (fast_cold)
     - -11.28 (slow_hot)
     - -10.47 (fast_cold)
     - 2.48 (slow_hot)
     - -0.45 (slow_hot)
     - margin_ps -0.2424 at tt, variation_pct 48.45 at tt, margin_ps -0.4509 at slow_hot, variation_pct 64.89 at slow_hot, margin_ps -0.04554 at fast_cold, variation_pct 66.82 at fast_cold, s22_db -10.47 at fast_cold
   * - plain_w200_r400
     - 3
     - 61.68 (fast_cold)
     - 69.70 (fast_cold)
     - -10.81 (fast_cold)
     - -10.26 (fast_cold)
     - 2.50 (slow_hot)
     - -0.48 (slow_hot)
     - margin_ps -0.08945 at tt, variation_pct 50.27 at tt, s11_db -10.99 at tt, margin_ps -0.484 at slow_hot, variation_pct 64.55 at slow_hot, s11_db -10.92 at slow_hot, margin_ps 0.06887 at fast_cold, variation_pct 69.7 at fast_cold, s11_db -10.81 at fast_cold, s22_db -10.26 at fast_cold
   * - plain_w200_r500
     - 3
     - 61.89 (fast_cold)
     - 71.61 (fast_cold)
     - -10.28 (fast_cold)
     - -10.06 (fast_cold)
     - 2.50 (slow_hot)
     - -0.57 (slow_hot)
     - margin_ps -0.157 at tt, variation_pct 51.78 at tt, s11_db -10.61 at tt, s22_db -10.98 at tt, margin_ps -0.5735 at slow_hot, variation_pct 64.35 at slow_hot, s11_db -10.66 at slow_hot, margin_ps -0.01059 at fast_cold, variation_pct 71.61 at fast_cold, s11_db -10.28 at fast_cold, s22_db -10.06 at fast_cold
   * - plain_w200_r800
     - 3
     - 62.30 (fast_cold)
     - 74.79 (fast_cold)
     - -9.37 (fast_cold)
     - -9.63 (fast_cold)
     - 2.49 (slow_hot)
     - -1.58 (slow_hot)
     - margin_ps -1.153 at tt, variation_pct 54.44 at tt, s11_db -9.94 at tt, s22_db -10.67 at tt, margin_ps -1.58 at slow_hot, variation_pct 64.02 at slow_hot, s11_db -10.22 at slow_hot, margin_ps -0.9762 at fast_cold, variation_pct 74.79 at fast_cold, s11_db -9.37 at fast_cold, s22_db -9.625 at fast_cold

.. list-table:: Candidates with fourteen fine cells, worst figure over the three corners
   :header-rows: 1

   * - Candidate
     - Corners
     - Range, ps
     - Variation, %
     - S11, dB
     - S22, dB
     - Spread, dB
     - Fine margin, ps
     - Misses, with the study's margins
   * - shunted_w100_r300_f14
     - 3
     - 64.85 (fast_cold)
     - 10.24 (fast_cold)
     - -20.10 (fast_cold)
     - -14.16 (fast_cold)
     - 2.40 (slow_hot)
     - 2.71 (slow_hot)
     - none
   * - shunted_w75_r300_f14
     - 3
     - 65.27 (fast_cold)
     - 9.59 (slow_hot)
     - -17.50 (slow_hot)
     - -12.94 (slow_hot)
     - 2.51 (slow_hot)
     - 2.05 (slow_hot)
     - none
   * - plain_w100_r300_f14
     - 3
     - 64.40 (fast_cold)
     - 10.15 (fast_cold)
     - -19.90 (fast_cold)
     - -14.07 (fast_cold)
     - 2.58 (slow_hot)
     - 2.67 (slow_hot)
     - none

What the candidates show
~~~~~~~~~~~~~~~~~~~~~~~~

- Without junction shunts, the worst S11 reached -6.6 to -10.3 dB over the corners, as the plan's behavioural model predicted, because the series resistance of the switches and spirals reflected uncorrected. Every candidate without shunts missed a match row with the study's margin, and the fine margin too.
- With shunts of 250 to 500 ohm, the match held at W = 75 to 125 um on both arm types. An 800 ohm shunt brought S22 to -9.2 to -13.1 dB at the worst corner.
- Variation grew steeply with the series width. With shunts, the worst corner read 9.2 to 11.7 % on plain arms and 8.6 to 12.0 % on shunted arms at W = 100 um, so the arm shunt switches bought nothing there. At W = 125 um the two read 13.3 to 14.9 % and 9.9 to 12.4 %, at W = 150 um 20.5 to 21.6 % and 13.4 to 14.4 %, and at W = 200 um both exceeded 28 %. The arm shunt switches bought variation margin from W = 125 um upwards, where the off switches' coupling into the unused arm is large.
- With twelve fine cells, no candidate passed at every corner, and the fine margin was the row that failed first. Nineteen candidates missed only the fine margin, all of them at slow_hot and some at the other corners too. The best of them kept 0.95 ps (shunted_w125_r300), 0.66 ps and 0.65 ps. The fine range fell to about 11.2 to 11.8 ps at slow_hot while the largest step grew to 11.1 ps or more. The plan's 14 ps of fine range, which it drew from ideal fine caps, shrank to about 12 ps with the extracted varactor and the spiral ends.
- With fourteen fine cells, the three candidates tried passed every row at every corner with the study's margins. The fine margin rose to 2.0 to 4.8 ps, and every other row kept its margin.

On the old model, the sweep chose shunted_w100_r300_f14: arm shunt switches, series switches of 100 um, 300 ohm junction shunts at slow_hot, and fourteen fine cells. It passed every row at every corner with the study's margins. Its smallest margins were 0.60 dB on spread at slow_hot, 2.71 ps on fine cover at slow_hot and 4.8 % on variation at fast_cold. plain_w100_r300_f14 also passed, with a little less variation (10.15 % against 10.24 % at fast_cold) but a smaller spread margin (0.42 dB at slow_hot). shunted_w75_r300_f14 passed with the least S22 margin (-12.94 dB at slow_hot) and 1.5 dB more loss. The arm shunt switches also keep the variation margin if the series width has to grow, which the plan counts on.

Faults of the plain-arm candidate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The best plain-arm candidate, plain_w100_r300_f14, ran the same faults at every corner, with ``python -m suwline.topology --fine-cells 14 --faults shunted_w100_r300 plain_w100_r300``. A plain-arm candidate has no arm shunt switch, so that fault has no entry.

.. list-table:: Faults of plain_w100_r300_f14
   :header-rows: 1

   * - Fault
     - Corner
     - Range, ps
     - S11, dB
     - S22, dB
     - Variation, %
     - Fine margin, ps
     - Figures that fail their rows
   * - the delay-arm entry switch of bit 1 shorted
     - tt
     - 56.4
     - -1.9
     - -14.9
     - 92.9
     - -7.3
     - margin_ps, variation_pct, s11_db, spread_db
   * - the delay-arm entry switch of bit 1 shorted
     - slow_hot
     - 57.9
     - -1.9
     - -14.4
     - 162.4
     - -7.8
     - margin_ps, variation_pct, s11_db, spread_db
   * - the delay-arm entry switch of bit 1 shorted
     - fast_cold
     - 55.3
     - -2.1
     - -13.3
     - 44.7
     - -6.9
     - margin_ps, variation_pct, s11_db, spread_db
   * - the delay-arm entry switch of bit 2 shorted
     - tt
     - 45.9
     - -8.4
     - -12.0
     - 548.9
     - -25.9
     - range_ps, margin_ps, variation_pct, s11_db, spread_db
   * - the delay-arm entry switch of bit 2 shorted
     - slow_hot
     - 53.3
     - -9.9
     - -14.0
     - 375.0
     - -16.7
     - range_ps, margin_ps, variation_pct, s11_db, spread_db
   * - the delay-arm entry switch of bit 2 shorted
     - fast_cold
     - 46.1
     - -7.3
     - -10.9
     - 668.0
     - -27.6
     - range_ps, margin_ps, variation_pct, s11_db, spread_db
   * - the delay-arm entry switch of bit 3 shorted
     - tt
     - 51.7
     - -13.5
     - -8.1
     - 489.9
     - -24.2
     - range_ps, margin_ps, variation_pct, s22_db, spread_db
   * - the delay-arm entry switch of bit 3 shorted
     - slow_hot
     - 54.4
     - -14.2
     - -10.2
     - 367.9
     - -20.0
     - range_ps, margin_ps, variation_pct, spread_db
   * - the delay-arm entry switch of bit 3 shorted
     - fast_cold
     - 51.6
     - -12.2
     - -7.1
     - 595.6
     - -25.5
     - range_ps, margin_ps, variation_pct, s22_db, spread_db
   * - the through-arm entry switch of bit 2 shorted
     - tt
     - 69.5
     - -16.2
     - -14.8
     - 15.3
     - -0.7
     - margin_ps, variation_pct, spread_db
   * - the through-arm entry switch of bit 2 shorted
     - slow_hot
     - 71.6
     - -19.5
     - -14.7
     - 14.2
     - -1.5
     - margin_ps, spread_db
   * - the through-arm entry switch of bit 2 shorted
     - fast_cold
     - 67.5
     - -13.9
     - -13.4
     - 17.7
     - -0.7
     - margin_ps, variation_pct, spread_db
   * - every varactor at half its width
     - tt
     - 62.3
     - -23.4
     - -10.6
     - 9.2
     - -0.8
     - margin_ps
   * - every varactor at half its width
     - slow_hot
     - 63.9
     - -20.8
     - -11.1
     - 8.0
     - -1.6
     - margin_ps
   * - every varactor at half its width
     - fast_cold
     - 60.6
     - -20.4
     - -10.1
     - 10.7
     - -1.4
     - margin_ps

On plain arms, the shorted entry switches of bits 2 and 3 failed the range row at every corner, with 45.9 to 54.4 ps. The bit 1 short kept 55.3 to 57.9 ps but failed S11 at -1.9 to -2.1 dB. The through-arm short of bit 2 failed the fine cover and spread rows at every corner. This is the case that the plan keeps for the design review's finding T3. The chosen candidate's own faults at slow_hot and fast_cold, which the earlier run also covered, were not rerun.

Supply and intercept
~~~~~~~~~~~~~~~~~~~~

The supply run used signoff's own header on the earlier sizes of the chosen candidate, and the intercept ran on the study's own header. Neither was rerun.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Result
   * - Supply 10 % down and up in every state
     - ``signoff sim study/topology.toml supply --schematic -D candidate=shunted_w100_r300_f14``
     - 0.16 ps at tt (001 fine low), 0.40 ps at slow_hot (101 fine low), 0.10 ps at fast_cold (101 fine high), each with the supply 10 % down, against at most 1 ps
   * - Two-tone transient at 6 GHz, tt, code 000
     - ``python -m suwline.topology --workers 8 --intercept tt``
     - the post-script refused the run as undecided (see below); the intercepts read at -20 dBm lie between 12.9 and 26.8 dBm

The iip3 bench steps its 27 transients in one ngspice process. On the candidate each transient of 30 ns at a 2 ps step takes about 8 CPU minutes, so ``--intercept`` runs each step as a deck of its own over the cores and gives the 27 data files to ``benches/iip3_post.py`` together. The post-script refused the run, because at VTUNE = 0 V the intercepts from -20 and -10 dBm differ by 1.48 dB, more than the 1 dB it allows. The table below reads every point with the bench's own code (``read_point`` and ``evaluate`` of python/suwline/intercept.py) without that check, so its figures are measured but not judged.

.. list-table:: Intercept of the chosen candidate's earlier sizes at tt, code 000, read without the agreement check
   :header-rows: 1

   * - VTUNE
     - From -20 dBm
     - From -10 dBm
     - IM3 slope, -20 to -10 dBm
     - IM3 slope, -10 to -3 dBm
   * - 0 V
     - 26.75 dBm
     - 25.27 dBm
     - 3.30
     - 3.29
   * - 0.20 V
     - 17.27 dBm
     - 15.83 dBm
     - 3.29
     - 3.08
   * - 0.25 V
     - 12.86 dBm
     - 12.95 dBm
     - 2.98
     - 2.47
   * - 0.30 V
     - 14.53 dBm
     - 14.68 dBm
     - 2.97
     - 2.44
   * - 0.35 V
     - 15.85 dBm
     - 17.53 dBm
     - 2.66
     - 2.10
   * - 0.40 V
     - 16.40 dBm
     - 17.52 dBm
     - 2.78
     - 2.60
   * - 0.45 V
     - 18.85 dBm
     - 20.73 dBm
     - 2.62
     - 3.02
   * - 0.50 V
     - 21.06 dBm
     - 25.12 dBm
     - 2.19
     - 3.11
   * - 1.2 V (VDD)
     - 25.80 dBm
     - 25.56 dBm
     - 3.05
     - 3.28

The intercept is lowest in the varactors' threshold region, 12.9 dBm at 0.25 V, and highest at the VTUNE ends, as case 3 of the plan's second reading expected. It lies some 13 dB above the stretch row's 0 dBm. The IM3 slopes between 2.2 and 3.3 show that the line is not a clean cubic at these levels, which is why the bench calls the intercept undecided. No slope from -10 to -3 dBm rises well above 3, so the runs show no off switch starting to conduct at two tones of -3 dBm. The run covers code 000 at tt only. The other corners and states, and a bench that can decide the intercept where the line is not a clean cubic, are open.

What the study leaves open
--------------------------

- **Runs not repeated on the corrected model.** The other 59 candidates of the sweep and the two other fourteen-cell candidates, the chosen candidate's faults at slow_hot and fast_cold, the plain-arm candidate's faults, the supply and intercept runs, the reflection budget and the variation split were not rerun. The chosen candidate's sizes do not depend on them, but the margins that set the choice came from the old model.
- **Code table at the corners.** The steps are trimmed at tt. At slow_hot and fast_cold the delay arms' MIM fill moves the code table by about 2.1 and 2.3 ps, which is inside the 5.5 ps bound that doc/benches.rst proposes but is not yet a row.
- **Steps at the two fine ends.** The fine section's reflection moves each step by up to 0.3 ps between the fine ends (see Sizing the delay arms), so the code error at tt stays near 0.29 ps whatever the arms' sizes. A better match between the fine section and the last junction is the lever for it.
- **Floorplan.** The routes follow the floorplan rules above, not a drawn floorplan. The coupling between spirals and routes, which the line's extraction carries, is not in the candidates, and neither are the guard ring or the shield ring.
- **Intercept.** The line's intercept was measured on the earlier sizes at tt in code 000 only, and the bench calls it undecided there.
