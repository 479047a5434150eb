Topology study
==============

The topology study settles the delay line's coarse topology and sizes at transistor level, before any coarse layout is drawn. Each candidate is a netlist of the line with its ports IN, OUT, B1 to B3, VTUNE, VDD and VSS. It is built from the extracted switch, varactor and MIM cells, the spiral model, the kit's rppd and cap_cmim devices, and transistor-level gate drivers. The sparam and fine benches of doc/benches.rst measure every candidate. This page gives the candidates, their figures, the chosen sizes, the faults and the comparison with the plan's behavioural model, and names the command that made each table.

Running the study
-----------------

``make study`` runs every candidate of ``study/line.toml`` at every corner, one ngspice thread per run, on every core. It first draws each switch width with ``suwline --switches`` and extracts it with ``signoff extract study/cells.toml``. It then extracts the signed-off varactor and MIM arrays and measures each switch with the switch bench at tt. The runs and their logs go to ``build/study/runs`` and the figures to ``build/study/results.csv``.

``python -m suwline.topology`` (with ``PYTHONPATH=python``) takes these options:

.. list-table::
   :header-rows: 1

   * - Option
     - Effect
   * - ``--workers N``
     - parallel runs, each one ngspice thread
   * - ``--only NAME...``
     - only these candidates
   * - ``--corners CORNER...``
     - only these corners, in this order
   * - ``--fine-cells N``
     - fine cells of the chosen candidates, in place of the parameter set's
   * - ``--faults NAME...``
     - every fault of the study on these candidates
   * - ``--report``
     - print the tables of ``results.csv`` and run nothing

A run that an earlier pass finished is not run again. The study does not run in CI.

The candidates
--------------

Every candidate comes from one parameter set, ``study/line.toml``. The code that turns it into netlists is ``python/suwline/topology.py``, and the later layout reads the same numbers. A candidate is named by its arms, its series switch width and its junction shunt, for example ``shunted_w100_r300_f14``.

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
   * - Inductors
     - the spiral model (``inductor2``) of two turns of 8 um TopMetal2, sized by its inner diameter to the section's value less the route, with its capacitance
   * - Routes
     - 15.3 pH in series with every spiral, two 20 um TopMetal2 leads from the partial-inductance code
   * - Delay-arm cells
     - 270 pH with 108 fF per node, made up of the two spiral ends and a cap_cmim
   * - Junction sections
     - a constant-k section with L = Z0^2 Cj, half on each side of the junction node, with Cj from the plan's budget over the extracted switch figures and the spiral ends
   * - Fine cells
     - a node of the extracted varactor array with the MIM array on its tuning node, fed from VTUNE through a 20 kohm rppd, and a spiral of Z0^2 sqrt(Clow Chigh)

The parameter set's 12 fine cells gave too little fine range at slow_hot, so the chosen candidate and two others were also run with 14 (the ``_f14`` candidates).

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

The study's own ngspice header was checked against signoff twice. The W = 150 um switch reads the signed-off figures of doc/primitives.rst (4.87 ohm, 46.9, 43.7 and 49.0 fF). ``signoff sim study/topology.toml fine --corner tt --schematic`` on shunted_w100_r300 read a fine margin of 1.5405 ps against the study's 1.5415 ps.

At W = 100 um the junction budget comes to 174 fF with arm shunt switches and 151 fF without, a local delay of 8.7 and 7.6 ps. The plan estimated about 6 ps, before the two spiral ends at each junction (about 17.5 fF each for the 435 pH junction spiral) were counted. The fine nodes swing from 52.1 to 98.0 fF with 178.5 pH. That is the extracted varactor's 33.8 to 82.3 fF through the 2 pF MIM, plus two spiral ends of 9.4 fF.

The candidates cover shunted and plain arms, series widths of 75, 100, 150 and 200 um, and junction shunts of none, 300, 500 and 800 ohm, 32 in all. Widths of 125 um and shunts of 250 and 400 ohm, which the issue names, were left out to keep the runs within the time at hand. A candidate passes when it meets every row at every corner with a margin of 1 dB on S11 and S22, 2 % on variation and 1 ps on fine cover.

Results
-------

Every candidate ran at tt. Those that missed a row at tt with the study's margins were not run at the other corners, because that miss already rules them out. The nine that passed at tt ran at slow_hot and fast_cold too, and shunted_w75_r0 did in a first pass. The tables are ``worst_table`` of python/suwline/topology.py over ``build/study/results.csv``, which ``python -m suwline.topology --report`` prints with one table per corner after it.

.. list-table:: Candidates with twelve fine cells, worst figure over the corners run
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
   * - shunted_w75_r300
     - 3
     - 62.88 (fast_cold)
     - 10.43 (slow_hot)
     - -17.52 (slow_hot)
     - -13.18 (slow_hot)
     - 2.40 (slow_hot)
     - -0.36 (slow_hot)
     - margin_ps -0.3641 at slow_hot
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
     - 1
     - 63.60 (tt)
     - 11.25 (tt)
     - -13.37 (tt)
     - -11.17 (tt)
     - 1.83 (tt)
     - 0.38 (tt)
     - margin_ps 0.3785 at tt
   * - shunted_w100_r0
     - 1
     - 64.60 (tt)
     - 14.76 (tt)
     - -9.54 (tt)
     - -9.16 (tt)
     - 1.75 (tt)
     - -1.62 (tt)
     - margin_ps -1.618 at tt, variation_pct 14.76 at tt, s11_db -9.541 at tt, s22_db -9.161 at tt
   * - shunted_w100_r300
     - 3
     - 62.59 (fast_cold)
     - 9.64 (fast_cold)
     - -20.30 (fast_cold)
     - -14.35 (fast_cold)
     - 2.28 (slow_hot)
     - 0.48 (slow_hot)
     - margin_ps 0.4787 at slow_hot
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
     - 1
     - 64.47 (tt)
     - 8.58 (tt)
     - -15.58 (tt)
     - -12.75 (tt)
     - 1.78 (tt)
     - 0.71 (tt)
     - margin_ps 0.7123 at tt
   * - shunted_w150_r0
     - 1
     - 65.99 (tt)
     - 15.22 (tt)
     - -11.65 (tt)
     - -11.08 (tt)
     - 1.72 (tt)
     - -1.92 (tt)
     - margin_ps -1.919 at tt, variation_pct 15.22 at tt
   * - shunted_w150_r300
     - 3
     - 61.96 (fast_cold)
     - 14.07 (fast_cold)
     - -15.19 (slow_hot)
     - -13.00 (fast_cold)
     - 2.29 (slow_hot)
     - 0.64 (slow_hot)
     - margin_ps 0.6428 at slow_hot, variation_pct 14.07 at fast_cold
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
     - 1
     - 64.79 (tt)
     - 13.08 (tt)
     - -15.40 (tt)
     - -14.53 (tt)
     - 1.80 (tt)
     - 0.60 (tt)
     - margin_ps 0.602 at tt, variation_pct 13.08 at tt
   * - shunted_w200_r0
     - 1
     - 64.87 (tt)
     - 28.39 (tt)
     - -10.25 (tt)
     - -10.71 (tt)
     - 2.02 (tt)
     - -1.00 (tt)
     - margin_ps -0.9973 at tt, variation_pct 28.39 at tt, s11_db -10.25 at tt, s22_db -10.71 at tt
   * - shunted_w200_r300
     - 1
     - 63.48 (tt)
     - 27.93 (tt)
     - -12.08 (tt)
     - -11.34 (tt)
     - 2.04 (tt)
     - -0.19 (tt)
     - margin_ps -0.1863 at tt, variation_pct 27.93 at tt
   * - shunted_w200_r500
     - 1
     - 63.89 (tt)
     - 26.22 (tt)
     - -11.70 (tt)
     - -11.40 (tt)
     - 2.08 (tt)
     - 0.76 (tt)
     - margin_ps 0.7602 at tt, variation_pct 26.22 at tt
   * - shunted_w200_r800
     - 1
     - 64.19 (tt)
     - 25.46 (tt)
     - -11.28 (tt)
     - -11.26 (tt)
     - 2.08 (tt)
     - 0.74 (tt)
     - margin_ps 0.7391 at tt, variation_pct 25.46 at tt
   * - plain_w75_r0
     - 1
     - 61.46 (tt)
     - 17.90 (tt)
     - -8.03 (tt)
     - -7.79 (tt)
     - 2.02 (tt)
     - -1.49 (tt)
     - margin_ps -1.494 at tt, variation_pct 17.9 at tt, s11_db -8.026 at tt, s22_db -7.794 at tt
   * - plain_w75_r300
     - 3
     - 62.46 (fast_cold)
     - 9.85 (slow_hot)
     - -17.45 (slow_hot)
     - -13.04 (slow_hot)
     - 2.59 (slow_hot)
     - -0.60 (slow_hot)
     - margin_ps -0.6019 at slow_hot
   * - plain_w75_r500
     - 1
     - 63.48 (tt)
     - 8.46 (tt)
     - -16.88 (tt)
     - -12.70 (tt)
     - 1.97 (tt)
     - 0.51 (tt)
     - margin_ps 0.5117 at tt
   * - plain_w75_r800
     - 1
     - 62.87 (tt)
     - 10.37 (tt)
     - -13.23 (tt)
     - -10.98 (tt)
     - 1.99 (tt)
     - -0.01 (tt)
     - margin_ps -0.007944 at tt, s22_db -10.98 at tt
   * - plain_w100_r0
     - 1
     - 63.09 (tt)
     - 14.46 (tt)
     - -9.31 (tt)
     - -8.94 (tt)
     - 1.87 (tt)
     - -1.49 (tt)
     - margin_ps -1.488 at tt, variation_pct 14.46 at tt, s11_db -9.309 at tt, s22_db -8.94 at tt
   * - plain_w100_r300
     - 3
     - 62.13 (fast_cold)
     - 9.58 (fast_cold)
     - -20.09 (fast_cold)
     - -13.99 (fast_cold)
     - 2.45 (slow_hot)
     - 0.39 (slow_hot)
     - margin_ps 0.3906 at slow_hot, margin_ps 0.7228 at fast_cold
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
     - 1
     - 63.63 (tt)
     - 9.74 (tt)
     - -15.44 (tt)
     - -12.51 (tt)
     - 1.92 (tt)
     - 0.61 (tt)
     - margin_ps 0.6072 at tt
   * - plain_w150_r0
     - 1
     - 65.09 (tt)
     - 20.17 (tt)
     - -11.33 (tt)
     - -10.67 (tt)
     - 1.88 (tt)
     - -2.00 (tt)
     - margin_ps -2.001 at tt, variation_pct 20.17 at tt, s22_db -10.67 at tt
   * - plain_w150_r300
     - 1
     - 63.52 (tt)
     - 17.88 (tt)
     - -17.07 (tt)
     - -14.10 (tt)
     - 2.05 (tt)
     - 0.31 (tt)
     - margin_ps 0.3104 at tt, variation_pct 17.88 at tt
   * - plain_w150_r500
     - 1
     - 63.91 (tt)
     - 17.54 (tt)
     - -16.43 (tt)
     - -14.69 (tt)
     - 2.01 (tt)
     - 0.53 (tt)
     - margin_ps 0.5276 at tt, variation_pct 17.54 at tt
   * - plain_w150_r800
     - 1
     - 64.22 (tt)
     - 18.25 (tt)
     - -15.98 (tt)
     - -14.55 (tt)
     - 1.97 (tt)
     - 0.30 (tt)
     - margin_ps 0.3001 at tt, variation_pct 18.25 at tt
   * - plain_w200_r0
     - 1
     - 65.50 (tt)
     - 60.05 (tt)
     - -8.59 (tt)
     - -9.88 (tt)
     - 2.05 (tt)
     - -4.08 (tt)
     - margin_ps -4.08 at tt, variation_pct 60.05 at tt, s11_db -8.595 at tt, s22_db -9.882 at tt
   * - plain_w200_r300
     - 1
     - 63.29 (tt)
     - 48.45 (tt)
     - -11.51 (tt)
     - -11.22 (tt)
     - 2.18 (tt)
     - -0.24 (tt)
     - margin_ps -0.2424 at tt, variation_pct 48.45 at tt
   * - plain_w200_r500
     - 1
     - 63.84 (tt)
     - 51.78 (tt)
     - -10.61 (tt)
     - -10.98 (tt)
     - 2.18 (tt)
     - -0.16 (tt)
     - margin_ps -0.157 at tt, variation_pct 51.78 at tt, s11_db -10.61 at tt, s22_db -10.98 at tt
   * - plain_w200_r800
     - 1
     - 64.30 (tt)
     - 54.44 (tt)
     - -9.94 (tt)
     - -10.67 (tt)
     - 2.15 (tt)
     - -1.15 (tt)
     - margin_ps -1.153 at tt, variation_pct 54.44 at tt, s11_db -9.94 at tt, s22_db -10.67 at tt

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

What the screen shows
~~~~~~~~~~~~~~~~~~~~~

- Without junction shunts, S11 and S22 reach -7.8 to -11.7 dB at tt, as the plan's behavioural model predicted, because the series resistance of the switches and spirals reflects uncorrected. Seven of the eight candidates without shunts miss a match row with the study's margin, and all eight miss the fine margin.
- With shunts of 300 to 500 ohm, the match holds at W = 75 and 100 um on both arm types. An 800 ohm shunt leaves S22 within 1 dB of the limit at W = 75 um and costs fine margin elsewhere.
- Variation grows steeply with the series width. At W = 100 um with 300 ohm shunts, plain and shunted arms read 7.8 and 7.9 % at tt. At W = 150 um with shunts, plain arms read 17.5 to 18.3 % and shunted arms 12.2 to 13.1 %. At W = 200 um, both types exceed 25 %. The arm shunt switches buy variation margin at W = 150 um and above, where the off switches' coupling into the unused arm is large. At W = 100 um they buy nothing that this study can measure.
- With twelve fine cells, the fine margin is the row that fails first. Among the nine candidates that pass at tt, every one misses it at slow_hot by the study's 1 ps margin, and five miss the row itself. The fine range falls to 11.2 to 11.8 ps at slow_hot while the largest step grows to 11.1 to 12.6 ps. The plan's 14 ps of fine range, which it drew from ideal fine caps, shrinks to about 12 ps with the extracted varactor and the spiral ends.
- With fourteen fine cells, the three candidates tried pass every row at every corner with the study's margins. The fine margin rises to 2.0 to 4.8 ps, and every other row keeps its margin.

The chosen candidate
--------------------

shunted_w100_r300_f14 is chosen: arm shunt switches, series switches of 100 um, 300 ohm junction shunts at slow_hot, and fourteen fine cells. It passes every row at every corner with the study's margins. Its smallest margins are 0.60 dB on spread at slow_hot, 2.71 ps on fine cover at slow_hot and 4.8 % on variation at fast_cold. plain_w100_r300_f14 also passes, with a little less variation (10.15 % against 10.24 % at fast_cold) but a smaller spread margin (0.42 dB at slow_hot). shunted_w75_r300_f14 passes with the least S22 margin (-12.94 dB at slow_hot) and 1.5 dB more loss. The arm shunt switches also keep the variation margin if the series width has to grow, which the plan counts on.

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
     - 173.9 fF per junction node, 434.6 pH of series inductance, half on each side
   * - Delay-arm cells
     - 270 pH with 108 fF per node, 2, 4 and 4 cells in bits 1, 2 and 3, with half sections of Z0^2 (Cj + 108 fF)/2 at each end
   * - Fine cells
     - 14, each of 178.5 pH and one default MOS capacitance array per node
   * - Varactor
     - mos_capacitance_array default, 16.5 um of gate, L = 0.3 um
   * - MIM
     - mim_capacitor_array default, 2.08 pF, on each fine tuning node, fed from VTUNE through 20 kohm of rppd
   * - Spirals
     - two turns of 8 um TopMetal2 with 2 um spacing, each sized to its section's inductance less 15.3 pH of route

.. list-table:: Chosen candidate at each corner
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Row
   * - Range at 6 GHz
     - 66.6 ps
     - 68.5 ps
     - 64.9 ps
     - at least 55 ps
   * - Variation
     - 7.9 %
     - 7.3 %
     - 10.2 %
     - at most 15 %
   * - Worst S11
     - -21.4 dB
     - -21.3 dB
     - -20.1 dB
     - at most -10 dB
   * - Worst S22
     - -15.5 dB
     - -14.6 dB
     - -14.2 dB
     - at most -10 dB
   * - S21 spread at 10 GHz
     - 1.91 dB
     - 2.40 dB
     - 1.62 dB
     - at most 3 dB
   * - Fine range
     - 14.61 ps
     - 13.84 ps
     - 14.68 ps
     -
   * - Largest step
     - 10.61 ps
     - 11.13 ps
     - 10.53 ps
     -
   * - Fine margin
     - 4.00 ps
     - 2.71 ps
     - 4.15 ps
     - at least 0 ps
   * - Code error
     - 3.2 ps
     - 0.9 ps
     - 5.7 ps
     - none yet
   * - Insertion loss at 10 GHz, worst state
     - 13.1 dB
     - 15.5 dB
     - 12.2 dB
     -

The coarse steps come out short of the code table. At tt, bits 1, 2 and 3 step 10.34, 20.59 and 20.77 ps, and at fast_cold 9.79, 19.34 and 20.03 ps, so the code error reaches 5.7 ps there. Two causes are known. The spiral model's inductance falls with frequency through its skin-effect branch: the 270 pH cell spiral (254.7 pH at DC) reads 243.4 pH at 6 GHz, 4.4 % less, so every cell is about 2.2 % faster at 6 GHz than its DC sizing. And each delay-arm node takes most of its 108 fF from a cap_cmim, which the kit's best-case corner lowers by 10 % at fast_cold. The line's layout should size its delay arms by their 6 GHz inductance. If the code table gets the 5.5 ps row that doc/benches.rst proposes, this candidate misses it at fast_cold by 0.2 ps.

Reflection budget
~~~~~~~~~~~~~~~~~

The chosen candidate's worst reflection over the sixteen states and both ports, from the Touchstone files of its sparam runs, is below the 0.316 of -10 dB everywhere.

.. list-table:: Worst reflection, magnitude, transistor level
   :header-rows: 1

   * - Corner
     - 2 GHz
     - 5 GHz
     - 12 GHz
   * - tt
     - 0.139
     - 0.168
     - 0.134
   * - slow_hot
     - 0.187
     - 0.139
     - 0.127
   * - fast_cold
     - 0.140
     - 0.195
     - 0.144

The transistor-level runs cannot take one part of the line out at a time, so the split comes from the plan's behavioural model on the same sizes at tt (``split`` in python/suwline/topology.py). The model's full line reads 0.135, 0.169 and 0.153 at 2, 5 and 12 GHz, close to the transistor level's 0.139, 0.168 and 0.134. Each part below is the change of the worst reflection when it is taken out. Reflections of different parts add as phasors, not as magnitudes, so the parts do not sum to the total.

.. list-table:: Reflection budget at tt, behavioural model on the chosen sizes
   :header-rows: 1

   * - Contribution
     - 2 GHz
     - 5 GHz
     - 12 GHz
     - Plan's budget
   * - Junction sections and leads (lossless line, fine section held at its design capacitance)
     - 0.027
     - 0.043
     - 0.030
     - 0.02, 0.05, 0.08
   * - Series resistance with its shunts (line with loss less the lossless line, fine section held)
     - 0.055
     - 0.024
     - 0.036
     - 0.15, 0.10, 0.05
   * - Fine section swing (full line less the line with the fine section held)
     - 0.053
     - 0.102
     - 0.087
     - 0.07, 0.12, 0.10
   * - Whole line
     - 0.135
     - 0.169
     - 0.153
     - 0.316 in all

The junction shunts hold the resistance's part well inside its budget. The fine section's swing is now the largest part at 5 and 12 GHz, as the plan expected.

Variation split
~~~~~~~~~~~~~~~

The chosen candidate's worst delay spread at tt is 5.28 ps, in state 111 at fine high (7.9 % of 66.6 ps). The dispersion of each kind of section follows from the design equations (doc/equations.rst): a section of delay tau and cutoff wc delays tau / sqrt(1 - (w/wc)^2), and the table takes the change from 2 to 12 GHz. The path into the unused arms is the behavioural model's spread less its spread with the off switches' coupling moved to ground. Ripple is what remains.

.. list-table:: Variation split at tt, longest state
   :header-rows: 1

   * - Part
     - Spread from 2 to 12 GHz
     - How it was found
   * - Six junction sections, 8.69 ps each, cutoff 36.6 GHz
     - 2.97 ps
     - design equations
   * - Ten delay-arm cells, 5.4 ps each
     - 1.12 ps
     - design equations
   * - Fourteen fine cells at fine high, 4.18 ps each
     - 0.72 ps
     - design equations
   * - Path into the unused arms
     - 0.14 ps
     - behavioural model, 6.01 ps against 5.87 ps
   * - Ripple and the rest
     - 0.33 ps
     - 5.28 ps less the parts above
   * - Whole state
     - 5.28 ps
     - sparam bench, transistor level

The junction sections carry more than half of the spread. Their capacitance, 174 fF against the plan's estimate of about 120 fF, comes from the extracted switches and the spiral ends. This is where a bridged T-coil or a switch with less coupling from A to B would win margin back. With arm shunt switches, the path into the unused arms is small, as the second round's finding R1 expected.

Second simulation
~~~~~~~~~~~~~~~~~

The plan's behavioural model (its ``behavioural_line.py``) was run on the chosen sizes at tt with ``behavioural`` in python/suwline/topology.py. It was given the extracted switches' figures, the design's junction and fine values, 0.92 ohm per 270 pH of spiral and the 25 um shunt switch.

.. list-table:: Chosen candidate at tt, transistor level against the behavioural model
   :header-rows: 1

   * - Figure
     - Transistor level
     - Behavioural
     - Difference
   * - Range
     - 66.6 ps
     - 70.1 ps
     - -3.4 ps
   * - Fine range
     - 14.61 ps
     - 15.32 ps
     - -0.71 ps
   * - Largest step
     - 10.61 ps
     - 11.37 ps
     - -0.76 ps
   * - Fine margin
     - 4.00 ps
     - 3.95 ps
     - 0.05 ps
   * - Variation
     - 7.9 %
     - 8.6 %
     - -0.7 %
   * - Worst S11
     - -21.4 dB
     - -23.1 dB
     - 1.7 dB
   * - Worst S22
     - -15.5 dB
     - -15.2 dB
     - -0.3 dB
   * - Spread at 10 GHz
     - 1.91 dB
     - 0.97 dB
     - 0.94 dB
   * - Worst insertion loss at 10 GHz
     - 13.1 dB
     - 11.1 dB
     - 2.0 dB

Three differences exceed 1 ps or 1 dB.

- **The range is 3.4 ps shorter at transistor level.** Most of it is the spiral model's skin-effect branch, which lowers each spiral's inductance by 4.4 % at 6 GHz. That makes each of the roughly 25 sections in the longest state about 2.2 % faster, about 1.5 ps in all. The behavioural model holds its inductors at their DC value. The rest, not separated here, lies in the extracted switches and varactors, which the model replaces by lumped figures.
- **S11 is 1.7 dB worse at transistor level.** The extracted switches carry their own layout resistance and coupling, and the fine cells carry the varactor's series resistance and the MIM. The model has neither. S11 stays 10 dB inside its row.
- **The insertion loss is 2.0 dB higher at transistor level.** The spiral model's resistance rises with frequency, from 0.88 ohm at DC to 1.26 ohm at 6 GHz for the cell spiral, and the varactor has a Q of about 126. The behavioural model takes a flat 0.92 ohm per 270 pH and ideal capacitors. The longest state passes the most spirals, so the spread grows with it (by 0.94 dB, just under the 1 dB bound).


Faults
------

Each fault was planted in the chosen candidate and in the best plain-arm candidate, plain_w100_r300_f14, and both benches ran at every corner. A shorted switch is a 0.1 ohm strap from its drain to its source. The halved varactor keeps the extracted cell's wiring and halves its devices' widths and diffusions. A plain-arm candidate has no arm shunt switch, so that fault ran on the chosen candidate only. The tables come from ``fault_table`` in python/suwline/topology.py over ``build/study/results.csv``, after ``python -m suwline.topology --fine-cells 14 --faults shunted_w100_r300 plain_w100_r300``.

.. list-table:: Faults of shunted_w100_r300_f14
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
     - 66.6
     - -4.4
     - -13.5
     - 15.2
     - 1.6
     - variation_pct, s11_db, spread_db
   * - the delay-arm entry switch of bit 1 shorted
     - slow_hot
     - 69.4
     - -5.9
     - -14.0
     - 7.7
     - 0.8
     - s11_db, spread_db
   * - the delay-arm entry switch of bit 1 shorted
     - fast_cold
     - 64.2
     - -3.7
     - -12.4
     - 21.8
     - 1.3
     - variation_pct, s11_db, spread_db
   * - the delay-arm entry switch of bit 2 shorted
     - tt
     - 63.0
     - -10.3
     - -11.7
     - 16.6
     - -2.8
     - margin_ps, variation_pct, spread_db
   * - the delay-arm entry switch of bit 2 shorted
     - slow_hot
     - 67.5
     - -11.6
     - -13.6
     - 10.9
     - -1.1
     - margin_ps, spread_db
   * - the delay-arm entry switch of bit 2 shorted
     - fast_cold
     - 60.4
     - -8.5
     - -10.3
     - 21.8
     - -3.4
     - margin_ps, variation_pct, s11_db, spread_db
   * - the delay-arm entry switch of bit 3 shorted
     - tt
     - 62.8
     - -15.9
     - -8.6
     - 17.6
     - 0.2
     - variation_pct, s22_db, spread_db
   * - the delay-arm entry switch of bit 3 shorted
     - slow_hot
     - 65.9
     - -16.2
     - -10.9
     - 9.9
     - 0.2
     - spread_db
   * - the delay-arm entry switch of bit 3 shorted
     - fast_cold
     - 61.2
     - -12.9
     - -7.5
     - 20.7
     - 1.0
     - variation_pct, s22_db, spread_db
   * - the through-arm entry switch of bit 2 shorted
     - tt
     - 66.6
     - -9.9
     - -12.1
     - 20.7
     - -1.0
     - margin_ps, variation_pct, s11_db, spread_db
   * - the through-arm entry switch of bit 2 shorted
     - slow_hot
     - 69.5
     - -11.3
     - -13.1
     - 11.4
     - 1.3
     - spread_db
   * - the through-arm entry switch of bit 2 shorted
     - fast_cold
     - 64.2
     - -8.2
     - -11.2
     - 27.8
     - -3.0
     - margin_ps, variation_pct, s11_db, spread_db
   * - the delay arm's entry shunt switch of bit 2 shorted
     - tt
     - 76.7
     - -8.5
     - -8.9
     - 24.8
     - -9.3
     - margin_ps, variation_pct, s11_db, s22_db, spread_db
   * - the delay arm's entry shunt switch of bit 2 shorted
     - slow_hot
     - 84.0
     - -9.9
     - -9.8
     - 19.9
     - -13.1
     - margin_ps, variation_pct, s11_db, s22_db, spread_db
   * - the delay arm's entry shunt switch of bit 2 shorted
     - fast_cold
     - 72.7
     - -7.0
     - -8.1
     - 33.9
     - -10.9
     - margin_ps, variation_pct, s11_db, s22_db, spread_db
   * - every varactor at half its width
     - tt
     - 62.7
     - -22.5
     - -10.5
     - 8.0
     - -0.7
     - margin_ps
   * - every varactor at half its width
     - slow_hot
     - 64.4
     - -20.8
     - -11.0
     - 9.5
     - -1.5
     - margin_ps
   * - every varactor at half its width
     - fast_cold
     - 60.9
     - -20.0
     - -10.0
     - 9.8
     - -1.0
     - margin_ps, s22_db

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

With arm shunt switches, no single shorted coarse switch fails the range row at any corner. The range stays between 60.4 and 84.0 ps, as the plan expected. Every short fails the S21 spread row at every corner instead, by 7.5 to 51 dB of spread against at most 3 dB. The short grounds the junction through the unused arm's on shunt switch in half the states, so those states lose far more than the others. Most shorts also fail the variation, S11, S22 or fine cover rows at some corners. At slow_hot, the short of bit 3's delay-arm entry switch and that of bit 2's through-arm entry switch fail only the spread row.

On plain arms, the shorted entry switches of bits 2 and 3 fail the range row at every corner, with 45.9 to 54.4 ps. The bit 1 short keeps 55.3 to 57.9 ps but fails S11 at -1.9 to -2.1 dB. The through-arm short of bit 2 fails the fine cover and spread rows at every corner.

The halved varactor fails the fine cover row at every corner on both candidates, with -0.72 to -1.57 ps. The only other row it fails is S22 at fast_cold on the chosen candidate, at the limit. This is the plan's planted fault against spec:fine_cover.

For the line's configuration, this means the range entry of the switch-short fault stays a listed miss with arm shunt switches, as the plan foresaw. The S21 spread row catches every short tried at every corner. The plan's behavioural model expected the bit 2 short to fail the variation row at every corner. At transistor level it reads 10.9 % at slow_hot, so the variation row alone would not catch it there. It fails the fine cover and spread rows at every corner.

Mismatch, supply and intercept
------------------------------

These runs used signoff's own header on the chosen candidate, with ``study/topology.toml`` taking ``build/study/netlists/shunted_w100_r300_f14/ttd.spice`` as the schematic of ``ttd``. ``python -m suwline.topology`` writes that file with every cell inlined (``write_schematic``).

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Result
   * - 40 fixed-seed mismatch samples of the fine bench at tt
     - ``signoff sim study/topology.toml fine --corner tt --schematic --samples 40 -D candidate=shunted_w100_r300_f14``
     - fine margin 3.97 to 4.03 ps, sigma 0.016 ps; fine range 14.59 to 14.66 ps; largest step 10.59 to 10.63 ps
   * - Supply 10 % down and up in every state
     - ``signoff sim study/topology.toml supply --schematic -D candidate=shunted_w100_r300_f14``
     - 0.16 ps at tt (001 fine low), 0.40 ps at slow_hot (101 fine low), 0.10 ps at fast_cold (101 fine high), each with the supply 10 % down, against at most 1 ps
   * - Two-tone transient at 6 GHz
     - ``signoff sim study/topology.toml iip3 --corner tt --schematic -D candidate=shunted_w100_r300_f14``
     - not run: one of the bench's 27 transients of 30 ns at a 2 ps step ran for more than 4 CPU minutes on the candidate without finishing, and it was stopped

Mismatch moves the fine margin by hundredths of a picosecond, because the varactors' mismatch averages over fourteen cells. The supply shift stays well inside its row at every corner.

The intercept of the line is not known yet. The iip3 bench needs a shorter run before it can go into CI on the extracted line: fewer VTUNE points after a first sweep, a coarser step where the tones allow it, or a harmonic-balance tool. Whether an off switch conducts at -3 dBm is open for the same reason.

What the study leaves open
--------------------------

- **Corners for failing candidates.** Candidates that missed at tt were not run at slow_hot and fast_cold. Widths of 125 um and shunts of 250 and 400 ohm were not run at all.
- **Intercept.** The line's intercept and its off-switch onset were not measured (see above).
- **Spiral sizing.** The spirals are the model's two-turn sizes. The model reads 14 to 16 % above the drawn partial sum for two-turn spirals (the open spiral_inductance row, doc/primitives.rst). If the partial sum is right, the drawn line's inductors are that much smaller than simulated, which shortens every delay and lowers every impedance by 7 to 8 %. The line's layout must size its spirals by the partial sum, and the study should be rerun once the model agrees with it.
- **Skin effect.** The study sized each spiral by its DC inductance. The model's inductance falls 4.4 % by 6 GHz, which shortens the coarse steps (10.34, 20.59 and 20.77 ps at tt) and leaves the code table 5.7 ps off at fast_cold.
- **The extracted line.** Routes other than the 15.3 pH allowance, the line's own coupling between cells, the guard ring and the shield are not in the candidates. They come with the line's layout and its own extraction.
