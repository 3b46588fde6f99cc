# UluTrimRef build and checks

PYTHON ?= python3
CONFIG := signoff/ulutrimref.toml

.PHONY: all deps netlists gmid check-generated test signoff sim clean

all: deps check-generated

# regenerate the regular netlists in place
netlists:
	$(PYTHON) ip/gen_netlists.py

# regenerate the gm/ID tables and plot in place
gmid:
	$(PYTHON) -m gmid.sweep

# rebuild every generated file into build/ and compare it with the committed one
check-generated:
	mkdir -p build/generated/ip build/generated/gmid
	$(PYTHON) ip/gen_netlists.py --out build/generated/ip
	cmp build/generated/ip/utr_ptat.spice ip/utr_ptat.spice
	cmp build/generated/ip/utr_trim.spice ip/utr_trim.spice
	$(PYTHON) -m gmid.sweep --out build/generated/gmid
	for table in gmid/tables/*.csv; do cmp $$table build/generated/gmid/$$(basename $$table) || exit 1; done

# install the Python packages that the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at the typical corner, for example make sim BENCH=trimcurve
sim:
	signoff sim $(CONFIG) $(BENCH) --corner tt

clean:
	rm -rf build
