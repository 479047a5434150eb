# Test cases

Inputs of the Python tests. The decks in benches/ run on the stand-ins, and the post-script reads the data files.

## Stand-ins for the switch

Each is a subcircuit named `switch` or `switch_pair` of ideal elements with known values. The tests put one in front of a bench deck in place of the extracted cell.

| file | holds |
|---|---|
| switch_resistor.sp | 4.4 ohm from A to B, and a 12 kohm gate resistor with 150 fF to VSS |
| switch_pi.sp | 40 fF from A and 25 fF from B to VSS, 28 fF from A to B, nothing conducting |
| switch_pi_mirrored.sp | the same network with A and B exchanged |
| switch_ideal.sp | the resistor when CTRL is high and the capacitor network when CTRL is low |
| switch_pair_ideal.sp | two halves with unequal values, 12 and 15 kohm gate resistors |
| switch_gate.sp | a 5 kohm gate resistor with capacitance to VSS, A and B |
| switch_gate_shunt.sp | a 12 kohm gate resistor with 2 fF across it, as the rppd has |

## Data files

switch_good.data and switch_gate_good.data were written by benches/switch.sp on switch_ideal.sp. switch_previous.data is the output of an earlier form of the deck with 15 columns, and switch_old.data that of the form before the gate drive. Every other data file is one of the good files broken in one way that its name gives (empty, truncated, garbled, NaN, an extra column, a wrong frequency, a wrong header name, two rows, no current at CTRL). The post-script must refuse each of them.

## Stand-ins for the spiral

Each is a subcircuit named `spiral` or `spiral_pair` of ideal elements with known values, put in front of benches/spiral.sp or benches/spiral_pair.sp as the switch stand-ins are. The tests draw the layout that the post-script reads beside them, square test turns whose split-filament integration gives 230.64 and 205.84 pH, in a temporary folder.

| file | holds |
|---|---|
| spiral_series.sp | 270 pH in series with 0.5 ohm from LA to LB, nothing to VSS |
| spiral_pi.sp | the same series branch with 12 fF from LA and 20 fF from LB to VSS |
| spiral_pi_mirrored.sp | the same network with LA and LB exchanged |
| spiral_pair_ideal.sp | two halves with unequal values, 250 pH, 0.4 ohm, 15 and 9 fF, and 125 pH, 0.3 ohm, 7 and 11 fF |
| spiral_error_past.sp | 256 pH and 0.5 ohm, 11.00 % above the 230.64 pH test turn |
| spiral_error_inside.sp | 251.4 pH and 0.5 ohm, 9.00 % above it |
| spiral_error_below.sp | 206 pH and 0.5 ohm, 10.68 % below it |
| spiral_pair_row.sp | a pair whose first half reads 9.00 % above the 230.64 pH turn and second half 11.01 % above the 205.84 pH turn |
| spiral_pair_row_exchanged.sp | the same pair with the two halves exchanged |

## Spiral data files

spiral_good.data (1 GHz) and spiral_6g_good.data (6 GHz) were written by benches/spiral.sp on spiral_pi.sp. Every other spiral data file is a copy of one of them broken in one way that its name gives (empty, truncated, garbled, NaN, an extra column, two rows, a wrong frequency, the LA and LB header names exchanged, no current at LB, no loss at 6 GHz, no current at LB at 6 GHz). The post-script must refuse each of them.

## Shield

The shield tests draw each layout they read in a temporary folder; they keep no files here.

## Test line

test_line.sp is a subcircuit `ttd` of ideal inductors, capacitors and B-source switches with the delay line's ports, put in front of benches/sparam.sp and benches/fine.sp in place of the line. It reads its values from the `.param` lines of one `line_*.sp` file, which the tests put after it. doc/benches.rst describes its pieces and the hand calculation that each bench figure is held to.

| file | holds |
|---|---|
| line_nominal.sp | bits of 11, 22 and 22 ps, and a fine section of 250 pH swinging 80 to 128 fF per node |
| line_exchanged.sp | the nominal line with the fine ends exchanged |
| line_matched.sp | the nominal bits with a fine section of twelve 50 ohm cells that does not swing |
| line_bit1_long.sp | the nominal line with a bit 1 of 13 ps |
| line_input_past.sp | the matched line with 47.84 ohm at IN, S11 of -9.80 dB |
| line_input_inside.sp | the matched line with 44.72 ohm at IN, S11 of -10.20 dB |
| line_output_past.sp | the matched line with 47.84 ohm at OUT, S22 of -9.80 dB |
| line_arm_loss.sp | the matched line with 10 ohm in bit 1's delay arm, 0.83 dB of spread |
| line_spread_past.sp | 42.89 ohm there, 3.10 dB of spread |
| line_spread_inside.sp | 39.64 ohm there, 2.90 dB of spread |
| line_range_past.sp | the matched line with its bits scaled to a range of 54.8 ps |
| line_range_inside.sp | the same scaled to 55.2 ps |
| line_variation_past.sp | the nominal bits with a fine section fixed at 177.20 fF per node, 15.3 % variation by hand |
| line_variation_inside.sp | the same at 175.41 fF per node, 14.7 % by hand |
| line_fine_short.sp | the nominal line with a bit 3 of 26.0133 ps, a largest step 0.2 ps longer than the fine range by hand |
| line_fine_over.sp | the same with 25.6156 ps, 0.2 ps shorter |

The resistors follow from a reflection of R/(100 + R) and a transmission of 100/(100 + R). The bit lengths and fine capacitances of the last six files were solved once from the hand calculation in tests/python/test_line_benches.py for the figure that their names give. The tests break copies of the data files that the decks write on line_nominal.sp, one kind of damage at a time, and keep no broken files here.

## Stand-ins for the varactor

Each is a subcircuit named `mos_capacitance_array` or `mos_capacitance_array_pair`, put in front of benches/varactor.sp or benches/varactor_pair.sp. Every varactor in them is a `tanh_varactor`, a behavioural capacitor C = base + span (1 + sense tanh((v(TUNE) - centre) / width)) from LINE, in series with a resistor to VSS. ngspice 45 takes such a capacitor at its operating point in an AC analysis, so each TUNE step reads the capacitance at its own voltage. tests/python/test_varactor_bench.py works every figure out by hand from these values.

| file | holds |
|---|---|
| varactor_rising.sp | 20 to 68 fF, rising around 0.425 V over 80 mV, with 10 ohm |
| varactor_falling.sp | the same varactor mirrored, 68 fF at 0 V falling to 20 fF |
| varactor_swing_past.sp | a span of 21.75 fF with 10 ohm, which reads a swing of 43.46 fF |
| varactor_swing_inside.sp | a span of 22.25 fF with 10 ohm, which reads 44.46 fF |
| varactor_q_past.sp | the rising varactor with 39.8047 ohm, a Q of 9.8 at VDD |
| varactor_q_inside.sp | the rising varactor with 38.2437 ohm, a Q of 10.2 at VDD |
| varactor_pair_ideal.sp | two halves with unequal values, the rising varactor and 16 to 62 fF around 0.325 V with 20 ohm |
| varactor_pair_exchanged.sp | the same halves exchanged |
| varactor_pair_swing_edges.sp | a swing of 44.46 fF in half 1 and 43.46 fF in half 2 |
| varactor_pair_q_edges.sp | a Q of 9.8 in half 1 and 10.2 in half 2 |

The swing and Q of the edge files lie just either side of the varactor rows in signoff/primitives.toml, a swing of at least 44 fF and a Q of at least 10.

## Stand-ins for the MIM capacitor

Each is a subcircuit named `mim_capacitor_array` or `mim_capacitor_array_pair`, put in front of benches/mim.sp or benches/mim_pair.sp. Every capacitor in them is a `series_capacitor`, a capacitor in series with a resistor.

| file | holds |
|---|---|
| mim_series.sp | 2 pF with 0.5 ohm |
| mim_capacitance_past.sp | 1.79 pF with 0.2 ohm, which reads 1789.67 fF at 6 GHz |
| mim_capacitance_inside.sp | 1.81 pF with 0.2 ohm, which reads 1809.66 fF |
| mim_pair_ideal.sp | two halves with unequal values, 2 pF with 0.5 ohm and 2.2 pF with 0.4 ohm |
| mim_pair_exchanged.sp | the same halves exchanged |
| mim_pair_edges.sp | 1.81 pF in half 1 and 1.79 pF in half 2, each with 0.2 ohm |

A series R-C reads Im(Y) / w = C / (1 + (wRC)^2) and a Q of 1 / (wRC), which is why the edge files read a little below their capacitors.

## Varactor and MIM data files

The varactor and MIM tests keep no data files here. They break copies of the files that the decks write on varactor_rising.sp and mim_series.sp, one kind of damage at a time, in a temporary folder.

## Supply ladder

supply_ladder.sp is a subcircuit `ttd` with the delay line's ports, put in front of benches/supply.sp in place of the line. It is eight matched pi cells of 2.75 ps at 50 ohm with one behavioural capacitor from the middle node to VSS, C = shunt_ff (1 + s (V(VDD) / 1.2 V - 1)). The sensitivity s is sensitivity_b3_low or sensitivity_b3_high by B3, times 1 + sensitivity_step for each of B1, B2 and VTUNE that is high. The ladder reads these values from the `.param` line of one other `supply_*.sp` file, which the tests put after it. tests/python/test_supply_bench.py works each figure out by hand from the delay that a shunt C adds to a matched 50 ohm line, (C Z0/2) / (1 + (w C Z0/2)^2) at 6 GHz.

| file | holds |
|---|---|
| supply_tracking.sp | 200 fF with a sensitivity of 1 in every state, a shift of 0.454 ps by hand |
| supply_first.sp | 200 fF that follows VDD only while B3 is low, most in 000 fine low, the deck's first state |
| supply_last.sp | 200 fF that follows VDD only while B3 is high, most in 111 fine high, the deck's last state |
| supply_past.sp | 228.1994 fF with a sensitivity of 2, a shift of 1.02 ps by hand |
| supply_inside.sp | 216.9038 fF with a sensitivity of 2, a shift of 0.98 ps by hand |
| supply_plain.sp | no shunt, so nothing follows VDD |

A shunt that follows VDD one for one shifts the delay by no more than 0.69 ps, which is why the edge files use a sensitivity of 2. The supply tests keep no data files here. They break copies of the files that the deck writes on supply_tracking.sp, one kind of damage at a time, in a temporary folder.

## Stand-ins for the iip3 bench

Each is a subcircuit `ttd` with the delay line's ports, put in front of benches/iip3.sp in place of the line. IN has 50 ohm to VSS, and OUT is driven through 50 ohm by twice a memoryless a1 v + a3 v^3 of the voltage v at IN, which the matched load halves. B1 to B3 and VDD are left unused. ngspice 45 takes x^3 of a negative x as abs(x)^3 in a B source, so every power is written as a product. tests/python/test_iip3_bench.py works out by hand where the small-signal and IM3 lines cross, at 10 log10(40/3 abs(a1/a3)) dBm available per tone, and what the bench reads at -20 dBm, where the cubic has already moved the fundamental by 9/4 a3 A^3.

| file | holds |
|---|---|
| iip3_cubic.sp | 0.5 v - 2 v^3, lines crossing at 5.229 dBm, read as 5.190 dBm |
| iip3_tuned.sp | v + a3 v^3 with a3 = 2 (1 + 9 exp(-((VTUNE - 0.3 V) / 0.06 V)^2)), read as 8.259 dBm at the VTUNE ends and -1.570 dBm at 0.3 V |
| iip3_intercept_past.sp | v - 13.5365 v^3, read as -0.200 dBm, just past the iip3 row |
| iip3_intercept_inside.sp | v - 12.3786 v^3, read as 0.200 dBm, just inside it |
| iip3_linear.sp | v alone, whose IM3 lies at the numerical floor, so its intercept is undecided |
| iip3_quintic.sp | v + 1000 v^5, whose IM3 rises 5 dB per dB, so it has no cubic region |

The cubics of the two edge files were solved once from the hand reading at -20 dBm. The iip3 tests keep no data files here. They break copies of the files that the deck writes on iip3_cubic.sp, one kind of damage at a time, in a temporary folder.

## Stand-in for the gate driver

gate_driver_stand_in.sp holds subcircuits `gate_driver` and `gate_driver_pair` with the driver's ports, and `switch_w100` and `switch_w25` with the switch's ports, which the tests put in front of benches/gate_driver.sp or benches/gate_driver_pair.sp in place of the extracted cells. Each output is an ideal switch to VDD less a drop through a pull-up resistor while it should be high, and one to VSS plus a rise through a pull-down resistor while it should be low. Each switch gate is a 12 kohm resistor into its capacitance to VSS, 150 fF at 100 um and 40 fF at 25 um, and a 100 um gate may leak to VSS. The values come from `.param` lines that tests/python/test_gate_driver_bench.py writes after the file, one set for each case, beside the hand calculation that it holds each figure to:

| case | holds |
|---|---|
| nominal | every output 1 kohm to its rail, exact levels, no leak |
| y_rise_slow, yb_fall_slow | Y's pull-up or YB's pull-down at 2 kohm, the worst settling on one output and edge and then on the other |
| settle_past, settle_inside | Y's pull-up at 3.45 and 3.2 kohm, 20.47 and 19.57 ns of settling by hand, either side of the 20 ns row |
| high_past, high_inside | Y 5.1 mV and YB 1 mV below VDD, then Y 1 mV and YB 4.9 mV, either side of the 5 mV row |
| low_past, low_inside | the same above 0 V, YB worse in the first and Y in the second |
| leaky | 12 Mohm from each 100 um gate to VSS, which drops the gates 1.598 mV and Y 0.400 mV below VDD |
| slow | Y's pull-up at 20 kohm, 80.4 ns by hand, past the bench's 60 ns window |
| pair_unequal, pair_exchanged | a pair with one nominal half and one of unequal values, in both orders |

The gate driver tests keep no data files here. They break copies of the files that the deck writes on the nominal case, one kind of damage at a time, in a temporary folder.

## Stand-ins for the bit bench

bit_stand_in.sp defines `trombone_bit_11` and `trombone_bit_22` of ideal elements with the bits' ports, and each other bit_*.sp file sets its `.param` values for one case, which tests/python/test_bit_bench.py puts in front of benches/bit_11.sp or benches/bit_22.sp. doc/benches.rst, "The bit stand-in", gives the pieces and every case. The nominal cases are ladders of one L and C in both arms, whose step the tests hold to eight times sqrt(LC), and each edge case lands just past or just inside one row of signoff/ttd.toml, its worse state in B low in one file and in B high in the other.

## A stitched netlist with a strapped switch

stitched_switches.spice is a bit's netlist in the form that python/suwline/extraction.py writes, two instances of a series switch whose own subcircuit joins A and B through a resistor, and a strap of two wires from XSTA's B to IN. tests/python/test_switches.py counts the instances whose A and B lie on one wired net, and breaks copies of the file, one kind of damage at a time.

## Route files of the line's extraction

Each extraction_*.toml file is a route file in the form that the line's generators write into build/routes, read by python/suwline/extraction.py. tests/python/test_extraction_line.py draws the test cell that goes with it in a temporary folder, from the built spiral or switch_w25 cell, and breaks copies of the good files one way at a time there.

| file | holds |
|---|---|
| extraction_pair.toml | the routes of extraction_pair, two spiral cells 30 um apart: a 15 um lead, which keeps no cut, a 212 um link from the first's LB to the second's LA, and a 27 um lead |
| extraction_switch.toml | the routes and the one [[cell]] table of extraction_switch, a switch_w25 at (20, 20) um with Metal3 stubs from A and B to TopMetal2 landings and a 60 um route of 2 um from each landing to a pin; the pins' points lie 0.5 um outside the switch's box |
| extraction_garbled.toml | a route file that is not TOML |
| extraction_diagonal.toml | a route with a diagonal step |
