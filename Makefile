# suwline: views, tests and sign-off

CARGO ?= cargo
PYTHON ?= python3

.PHONY: all views test rust-test python-test signoff update-views study clean

# Build every view of every cell into build/, and extract the cells that hold spirals
all: views

views:
	$(CARGO) run --release --quiet -- --out build
	PYTHONPATH=python $(PYTHON) -m suwline.extraction --gds build/gds --out build/extracted spiral spiral_pair

# Run the Rust and Python tests
test: rust-test python-test

rust-test:
	$(CARGO) test --release

python-test:
	$(PYTHON) -m pytest -c tests/python/pytest.ini tests/python

# Sign the primitive library off on what was just built
signoff: views
	signoff run signoff/primitives.toml

# Copy the built SPICE, LEF and model views of the signed-off cells into views/
update-views: views
	mkdir -p views/spice views/lef views/models
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/
	cp build/models/*.spice views/models/

# Run the topology study: every candidate of study/line.toml at every corner, outside CI, in parallel
study: views
	PYTHONPATH=python $(PYTHON) -m suwline.topology --workers $(or $(WORKERS),$(shell nproc))

clean:
	rm -rf build
