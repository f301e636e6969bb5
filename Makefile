# Skirl make targets

PYTHON ?= python3
CONFIG := signoff/skirl.toml

.PHONY: all lock lock-long plant-table test unit signoff plots wires mutants clean

all: test

lock:
	signoff sim $(CONFIG) loop --corner tt

# The long run has a configuration of its own, whose time-out allows for it.
lock-long:
	signoff sim benches/lock_long.toml loop_long --corner tt | tee doc/lock_long.txt

# signoff sim exits non-zero while a row of these benches is missed, so its
# status is ignored and the generator judges the two runs' outputs itself.
plant-table:
	rm -rf build/plant-table
	-signoff sim $(CONFIG) vco model --corner tt -j 2 --out build/plant-table
	$(PYTHON) skirl/planttable.py build/plant-table build/plant-table tests/cases/plant_tt.toml

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: unit
	signoff run $(CONFIG); status=$$?; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

plots:
	$(PYTHON) doc/plots.py

wires:
	$(PYTHON) doc/wire_loads.py all

# Each mutant under tests/mutants runs the logic bench on a patched copy in build/mutants.
mutants:
	$(PYTHON) tests/mutants/run.py --jobs 2

clean:
	rm -rf build .pytest_cache
