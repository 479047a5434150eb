# suwline: views, tests and sign-off

CARGO ?= cargo

# Python environment: SYSTEM_PYTHON makes build/venv once, and every Python step runs in it
SYSTEM_PYTHON ?= python3
VENV = build/venv
PYTHON = $(VENV)/bin/python3
VENV_READY = $(VENV)/installed

# Put build/venv/bin first on PATH wherever a post-script may start, because signoff and the tests
# start the bench post-scripts as python3 from PATH
IN_VENV = PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: all venv views primitives bits test rust-test python-test signoff update-views study clean

# Build every view of every cell into build/ and extract every cell that signoff takes on the project's own
# extraction
all: views

views: bits

# Draw every cell, extract the cells that hold spirals (the spiral, its pair and every spiral_ROLE size of
# the line), and extract the line's switch sizes once for the gate driver's bench and the bits
primitives: $(VENV_READY)
	$(CARGO) run --release --quiet -- --out build
	PYTHONPATH=python $(PYTHON) -m suwline.extraction --gds build/gds --out build/extracted \
		$$(cd build/gds && ls spiral.gds spiral_*.gds | sed 's/\.gds$$//')
	signoff extract signoff/primitives.toml switch_w100 switch_w25 -j 1 --out build/extraction/switches

# Extract the trombone bits from their cut copies and route files, with the signed-off switches stitched in
bits: primitives
	PYTHONPATH=python $(PYTHON) -m suwline.extraction --gds build/gds --out build/extracted trombone_bit_11 trombone_bit_22

# Make the Python environment from python/requirements.txt, anew whenever the pins change
venv: $(VENV_READY)

$(VENV_READY): python/requirements.txt
	$(SYSTEM_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r python/requirements.txt
	touch $@

# Run the Rust and Python tests, the Python tests on views built just before
test: rust-test python-test

rust-test:
	$(CARGO) test --release

python-test: views
	$(IN_VENV) $(PYTHON) -m pytest -c tests/python/pytest.ini tests/python

# Sign the primitive library off, then the delay line's parts, on what was just built
signoff: views
	$(IN_VENV) signoff run signoff/primitives.toml
	$(IN_VENV) signoff run signoff/ttd.toml

# Copy the built SPICE, LEF and model views of the signed-off cells into views/
update-views: views
	mkdir -p views/spice views/lef views/models
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/
	cp build/models/*.spice views/models/

# Run the topology study outside CI, in parallel: every candidate of study/line.toml at every corner,
# three candidates with fourteen fine cells, the faults of the chosen and the best plain-arm candidate,
# the chosen one's intercept, and its mismatch and supply runs under signoff. WORKERS caps the parallel
# runs of every step, signoff's included, where other runs share the cores.
STUDY_WORKERS = $(or $(WORKERS),$(shell nproc))
STUDY_RUN = $(IN_VENV) PYTHONPATH=python $(PYTHON) -m suwline.topology --workers $(STUDY_WORKERS)
CHOSEN = shunted_w100_r300_f14

study: views
	$(STUDY_RUN)
	$(STUDY_RUN) --fine-cells 14 --only shunted_w100_r300 plain_w100_r300 shunted_w75_r300
	$(STUDY_RUN) --fine-cells 14 --faults shunted_w100_r300 plain_w100_r300
	$(STUDY_RUN) --intercept tt
	$(IN_VENV) signoff sim study/topology.toml fine --corner tt --schematic --samples 40 -j $(STUDY_WORKERS) -D candidate=$(CHOSEN)
	$(IN_VENV) signoff sim study/topology.toml supply --schematic -j $(STUDY_WORKERS) -D candidate=$(CHOSEN)

clean:
	rm -rf build
