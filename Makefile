# Skirl make targets

PYTHON ?= python3
CONFIG := signoff/skirl.toml

.PHONY: all lock lock-long test unit signoff plots wires clean

all: test

lock:
	signoff sim $(CONFIG) loop --corner tt

lock-long:
	SKIRL_LOOP=long signoff sim $(CONFIG) loop --corner tt | tee doc/lock_long.txt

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

clean:
	rm -rf build .pytest_cache
