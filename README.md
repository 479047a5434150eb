# suwline

suwline is a Rust library of layout primitives for IHP SG13G2, drawn for the 1.2 V sg13_lv devices, and a broadband passive true-time-delay line from 2 to 12 GHz built from them. The line is delivered as signed-off IP to an RF lab for a phased-array receive tile. Each primitive is a typed generator that writes one cell with its SPICE subcircuit, GDS structure and LEF macro, and every cell is signed off alone and in a tiled pair.

This release holds the switch with the line's two switch sizes, the square spiral inductor with the nine spiral sizes of the line, the grounded shield, the MOS capacitance array, the MIM capacitor array, the guard ring and the gate driver, each primitive with its pair, the ring rule that holds a guard ring closed, the design equations of the line's cells, the topology study of the line, the line's sparam and fine benches, and the line's two trombone bits with their own extraction and bench. The rest of the delay line, and the bits' rows that are not met yet, are listed in `signoff/pending`.

## Cells

| cell | ports | function |
|---|---|---|
| switch | A, B, CTRL, VSS | NMOS series switch, sg13_lv_nmos W = 150 um in 30 fingers, L = 0.13 um, gate fed from CTRL through a 12 kohm rppd resistor, substrate ring at VSS |
| switch_pair | A1, B1, CTRL1, A2, B2, CTRL2, VSS | two switches side by side on one shared substrate ring |
| switch_w100 | A, B, CTRL, VSS | the line's series switch, drawn by the switch generator at W = 100 um in 20 fingers of 5 um with the switch's gate resistor and substrate ring |
| switch_w25 | A, B, CTRL, VSS | the line's arm shunt switch, drawn by the switch generator at W = 25 um in 5 fingers of 5 um with the switch's gate resistor and substrate ring |
| spiral | LA, LB, VSS | square spiral inductor on TopMetal2, 2 turns of 8 um trace in a 68 um outer side, the kit's inductor2 with the project's model, over a grounded shield |
| spiral_ROLE | LA, LB, VSS | the line's nine spiral sizes (lead_half, junction, delay_end_11, delay_cell_11, delay_end_22, delay_cell_22, fine_first, fine_cell, fine_last), each sized by its model inductance at 6 GHz |
| spiral_pair | LA1, LB1, LA2, LB2, VSS | two spirals side by side, their shields sharing one frame side |
| shield | VSS | Metal1 strips across the spiral's current, hung from a frame on a p+ tap, cut once so that no loop closes |
| shield_pair | VSS | two shields sharing one frame side |
| mos_capacitance_array | LINE, TUNE, VSS | MOS varactor, three units of sg13_lv_nmos W = 5.5 um in 5 fingers, L = 0.3 um, drain and source on LINE and gates on TUNE, 48.5 fF of swing at tt |
| mos_capacitance_array_pair | LINE1, TUNE1, LINE2, TUNE2, VSS | two varactors side by side on one shared substrate ring |
| mim_capacitor_array | TOP, BOT | four cap_cmim units of 18.5 um square, 2.08 pF at tt |
| mim_capacitor_array_pair | TOP1, BOT1, TOP2, BOT2 | two MIM arrays 2 um apart |
| guard_ring | VSS | closed p+ substrate ring 2 um wide around a 20 um square outline, under a shield ring of Metal1 to Metal5 with via fences |
| guard_ring_pair | VSS | two guard rings sharing one side |
| gate_driver | A, YB, Y, VDD, VSS | two CMOS inverters in series, sg13_lv_nmos W = 1 um and sg13_lv_pmos W = 2 um at L = 0.13 um, giving a bit's two gate levels |
| gate_driver_pair | A1, YB1, Y1, A2, YB2, Y2, VDD, VSS | two gate drivers abutted on shared rails |
| trombone_bit_11, trombone_bit_22 | IN, OUT, B, VDD, VSS | one coarse bit of the line: a through arm of one spiral_junction and a delay arm of three or five spirals with cap_cmim fills folded into a U above it, four switch_w100 series switches, four switch_w25 arm shunt switches, a gate driver and an rppd junction shunt at IN and at OUT |

| port | direction | function |
|---|---|---|
| A, B | analog | switch terminals on Metal3 buses; either may be the drain |
| LA, LB | analog | spiral ends on TopMetal2 pads, LA outer and LB inner |
| CTRL | input | gate control on Metal1, VDD turns the switch on |
| LINE, TUNE | analog | varactor drains and sources on a Metal2 bus, and gates on a Metal1 bar |
| TOP, BOT | analog | MIM top plate on TopMetal1 and bottom plate on Metal5 |
| A | input | gate driver input; Y follows it and YB is its inverse |
| Y, YB | output | gate levels from VDD and VSS |
| VDD | supply | 1.2 V supply of the gate driver |
| VSS | ground | body and substrate ring on Metal1 |
| IN, OUT | analog | a bit's junction nodes, TopMetal2 pins on its left and right edges |
| B | input | a bit's select on a Metal2 pin at its bottom edge, high for the delay arm |

doc/primitives.rst gives each cell's figures at each corner, and doc/line.rst gives the trombone bits' design, extraction and figures. doc/equations.rst derives the cell equations and recomputes the reference cell, and doc/benches.rst describes the line's benches and the figures they print.

The kit has no model for its inductor2 device, so `make` also writes the spiral model `build/models/inductor2.spice`, which every simulation includes, and extracts the spiral cells itself with Magic (`python/suwline/extraction.py`), because Magic cannot extract an inductor. The model's inductance is the partial inductance of the drawn spiral, which the generator computes from its own bars and writes on every inductor2 instance as `ldc`. An instance without `ldc` stops the simulation. `make` extracts the trombone bits the same way, with every route longer than 20 um cut too and each switch stitched in from the signed-off switch cell's own netlist, and writes each bit twice: `build/extracted/CELL.spice`, which signoff judges, and `build/extracted/CELL.coupled.spice`, which also carries the mutual inductance of every pair of spirals and routes within two pitches (doc/line.rst).

To size a spiral for an inductance at 6 GHz, or to read the model's figures of a given size, use the `spiral` subcommand:

    cargo run --release -- spiral --at-6ghz-ph 270
    cargo run --release -- spiral --outer-um 68 --turns 2 --width-um 8

## Set-up

You need Rust 1.95 with cargo, ngspice, Magic, netgen, KLayout, Python 3.11 or later with its venv module (Debian's python3-venv), the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The project needs `signoff` as a tool and does not ship it. Only a run whose last line reads SIGNOFF PASS is signed off.

Build every view into build/gds, build/lef and build/spice:

    make

The first `make` also makes the project's Python environment in build/venv, with the packages of `python/requirements.txt` at their pinned versions. Every target that runs Python uses it. `make` makes it anew when the folder is missing or the pins change, and `make venv` makes it alone. It is made with the `python3` on your PATH, and `make SYSTEM_PYTHON=python3.13` takes another interpreter.

Run the Rust and Python tests:

    make test

`make test` builds the views first, as `make` does, so that the Python tests always run on views of the present sources, and it works on a fresh clone too.

To run one test file, put build/venv/bin first on PATH, because the tests start the post-scripts as `python3` too:

    PATH="$PWD/build/venv/bin:$PATH" python3 -m pytest -c tests/python/pytest.ini tests/python/test_line_benches.py

Sign the library off on what you have just built:

    make signoff

signoff starts every bench's post-script as `python3` from PATH, so `make signoff` puts build/venv/bin first on PATH for the run. When you call `signoff run` or `signoff sim` yourself, for a single cell or bench, do the same:

    PATH="$PWD/build/venv/bin:$PATH" signoff run signoff/primitives.toml

A post-script that you run by hand on a run folder also needs the environment, as in `build/venv/bin/python3 benches/sparam_post.py RUN_FOLDER`.

`make signoff` runs `signoff run signoff/primitives.toml` and then `signoff run signoff/ttd.toml`. The primitives' run ends with SIGNOFF PASS. The line's run signs off the trombone bits' drawing, extraction, views and faults, and ends with SIGNOFF OPEN, because the line itself and some of the bits' rows are not met yet. `signoff/pending` lists every part that is not built or met, and CI prints it after the runs. `.ci/run` installs what CI needs, then runs `make venv`, `make`, `make test` and `make signoff`, and prints the pending list with the time of each step.

Run the topology study of the delay line, outside CI, on every core:

    make study

It draws and extracts every switch size of `study/line.toml`, runs the line's benches on every candidate at every corner, and writes the figures to `build/study/results.csv`. doc/topology.rst gives the results and the chosen sizes.

## Python packages

`make` installs these packages into build/venv at the versions that `python/requirements.txt` pins. pip picks the versions of their own dependencies.

| package | version | serves |
|---|---|---|
| numpy | 2.4.6 | the arrays of every post-script, the design equations and the FFT of the iip3 bench |
| pytest | 9.2.0 | the Python tests |
| klayout | 0.30.12 | reading and writing GDS in the own extraction, the shield and ring checks and the partial inductance |
| scikit-rf | 2.3.0 | the line's S-parameters in `python/suwline/sparam.py`: each state as a two-port at 50 ohm, the S21 group delay, the figures in dB, and the Touchstone files of the sparam bench |
| spicelib | 1.6.4 | the topology study's ngspice runs: its runner starts them a fixed number at a time, each on one ngspice thread, and stops a run at its time-out, and its raw-file reader takes the operating point of the study's rppd runs |

The project keeps its own code where these packages do not fit.

| part | why it stays the project's own |
|---|---|
| the bench decks and the wrdata files they write | signoff runs the decks and fixes their form. A deck steps all its states with `alterparam` and `reset` in one ngspice process and writes a wrdata file per state, and ngspice writes no raw file for the analyses of a control block, so spicelib's raw reader has nothing to read. |
| reading the wrdata files (`read_table` in `python/suwline/admittance.py`) | they are neither raw nor Touchstone files. The reader refuses a missing, empty, truncated or garbled file, naming the file and line, before scikit-rf sees the data. |
| the `name = value` lines of the post-scripts | signoff reads them, and the study reads the same lines from the same post-scripts. |
| the tests' bench runs (`tests/python/bench_runs.py`) | they run each deck as signoff does, `ngspice -b` in a folder of its own, so that a test passes only on what signoff would run. |
| judging a study run | spicelib takes a run without a raw file as failed, which every bench run is, and ngspice exits with 0 after some errors. The study takes a run as failed on a non-zero exit, a time-out or an error line in its log. |

doc/topology.rst says how the study calls spicelib.

## Views

`make` writes the GDS, LEF and SPICE views of every cell and the spiral model. The SPICE, LEF and model views are committed in views/, and sign-off holds them equal to the built ones. After a change to a generator, run `make update-views` and commit the result.

## Repository

| path | holds |
|---|---|
| src/ | the crate: technology constants, GDS, LEF and SPICE writers, generators in src/primitives, the `suwline` command |
| python/suwline/ | bench post-processing, S-parameter figures, design equations, partial inductance, the own extraction, the ring rule and the coarse code table |
| benches/ | ngspice decks and their post-scripts |
| signoff/ | the sign-off configuration, the copied specification lock and the pending list |
| tests/ | Rust integration tests, Python tests in tests/python, own inputs in tests/cases |
| views/ | committed SPICE, LEF and model views, and the gate driver's Verilog models, which signoff's logic check compares with its transistors |
| study/ | the topology study's parameter set, with the chosen candidate, its extraction and simulation configurations, and the configuration of the primitives' crossings |
| doc/ | primitive figures, design equations, line benches, the topology study and the design review table |
