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
