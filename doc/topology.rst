Topology study
==============

The topology study settles the delay line's coarse topology and sizes at transistor level, before any coarse layout is drawn. Each candidate is a netlist of the line with its ports IN, OUT, B1 to B3, VTUNE, VDD and VSS. It is built from the extracted switch, varactor and MIM cells, the spiral model, the kit's rppd and cap_cmim devices, and transistor-level gate drivers. The sparam and fine benches of doc/benches.rst measure every candidate. This page gives the candidates, their figures, the chosen sizes, the faults and the comparison with the plan's behavioural model, and names the command that made each table.

Running the study
-----------------

``make study`` runs every candidate of ``study/line.toml`` at every corner, one ngspice thread per run, on every core. It then runs three candidates with fourteen fine cells, the faults of the chosen and the best plain-arm candidate, and the chosen candidate's intercept, mismatch and supply runs. Each step first draws each switch width with ``suwline --switches`` and extracts it with ``signoff extract study/cells.toml``. It then extracts the signed-off varactor and MIM arrays and measures each switch with the switch bench at tt. The runs and their logs go to ``build/study/runs`` and the figures to ``build/study/results.csv``.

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
   * - ``--screen``
     - every candidate at tt first, then the other corners only for those that pass at tt
   * - ``--intercept CORNER``
     - the iip3 bench on the chosen candidate, its transients spread over the workers
   * - ``--report``
     - print the tables of ``results.csv`` and run nothing

A run that an earlier pass finished is not run again. The study does not run in CI.

The candidates
--------------

Every candidate comes from one parameter set, ``study/line.toml``. The code that turns it into netlists is ``python/suwline/topology.py``, and the line's layout is to read the same numbers from it. A candidate is named by its arms, its series switch width and its junction shunt, for example ``shunted_w100_r300_f14``.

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
     - an ideal 15.3 pH in series with every spiral, the inductance of two 20 um TopMetal2 leads from the partial-inductance code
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

The candidates cover shunted and plain arms, series widths of 75, 100, 125, 150 and 200 um, and junction shunts of none, 250, 300, 400, 500 and 800 ohm, 60 in all. A candidate passes when it meets every row at every corner with a margin of 1 dB on S11 and S22, 2 % on variation and 1 ps on fine cover.

Results
-------

Every candidate ran at all three corners. The tables are ``worst_table`` of python/suwline/topology.py over ``build/study/results.csv``, which ``python -m suwline.topology --report`` prints with one table per corner after it.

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

- Without junction shunts, the worst S11 reaches -6.6 to -10.3 dB over the corners, as the plan's behavioural model predicted, because the series resistance of the switches and spirals reflects uncorrected. Every candidate without shunts misses a match row with the study's margin, and the fine margin too.
- With shunts of 250 to 500 ohm, the match holds at W = 75 to 125 um on both arm types. An 800 ohm shunt brings S22 to -9.2 to -13.1 dB at the worst corner.
- Variation grows steeply with the series width. With shunts, the worst corner reads 9.2 to 11.7 % on plain arms and 8.6 to 12.0 % on shunted arms at W = 100 um, so the arm shunt switches buy nothing there. At W = 125 um the two read 13.3 to 14.9 % and 9.9 to 12.4 %, at W = 150 um 20.5 to 21.6 % and 13.4 to 14.4 %, and at W = 200 um both exceed 28 %. The arm shunt switches buy variation margin from W = 125 um upwards, where the off switches' coupling into the unused arm is large.
- With twelve fine cells, no candidate passes at every corner, and the fine margin is the row that fails first. Nineteen candidates miss only the fine margin, all of them at slow_hot and some at the other corners too. The best of them keep 0.95 ps (shunted_w125_r300), 0.66 ps and 0.65 ps. The fine range falls to about 11.2 to 11.8 ps at slow_hot while the largest step grows to 11.1 ps or more. The plan's 14 ps of fine range, which it drew from ideal fine caps, shrinks to about 12 ps with the extracted varactor and the spiral ends.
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

The mismatch and supply runs used signoff's own header on the chosen candidate, with ``study/topology.toml`` taking ``build/study/netlists/shunted_w100_r300_f14/ttd.spice`` as the schematic of ``ttd``. ``python -m suwline.topology`` writes that file with every cell inlined (``write_schematic``). The intercept ran on the study's own header.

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
   * - Two-tone transient at 6 GHz, tt, code 000
     - ``python -m suwline.topology --workers 8 --intercept tt``
     - the post-script refused the run as undecided (see below); the intercepts read at -20 dBm lie between 12.9 and 26.8 dBm

Mismatch moves the fine margin by hundredths of a picosecond, because the varactors' mismatch averages over fourteen cells. The supply shift stays well inside its row at every corner.

The iip3 bench steps its 27 transients in one ngspice process. On the candidate each transient of 30 ns at a 2 ps step takes about 8 CPU minutes, so ``--intercept`` runs each step as a deck of its own over the cores and gives the 27 data files to ``benches/iip3_post.py`` together. The post-script refused the run, because at VTUNE = 0 V the intercepts from -20 and -10 dBm differ by 1.48 dB, more than the 1 dB it allows. The table below reads every point with the bench's own code (``read_point`` and ``evaluate`` of python/suwline/intercept.py) without that check, so its figures are measured but not judged.

.. list-table:: Intercept of the chosen candidate at tt, code 000, read without the agreement check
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

- **Fourteen fine cells for every candidate.** Only three candidates were run with fourteen fine cells. Others, such as shunted_w125_r400, may pass with them too.
- **Intercept.** The line's intercept was measured at tt in code 000 only, and the bench calls it undecided there (see above).
- **Spiral sizing.** The spirals are the model's two-turn sizes. The model reads 14 to 16 % above the drawn partial sum for two-turn spirals (the open spiral_inductance row, doc/primitives.rst). If the partial sum is right, the drawn line's inductors are that much smaller than simulated, which shortens every delay and lowers every impedance by 7 to 8 %. The line's layout must size its spirals by the partial sum, and the study should be rerun once the model agrees with it.
- **Skin effect.** The study sized each spiral by its DC inductance. The model's inductance falls 4.4 % by 6 GHz, which shortens the coarse steps (10.34, 20.59 and 20.77 ps at tt) and leaves the code table 5.7 ps off at fast_cold.
- **The extracted line.** Routes other than the 15.3 pH allowance, the line's own coupling between cells, the guard ring and the shield are not in the candidates. They come with the line's layout and its own extraction.
