# UluTrimRef build and checks

PYTHON ?= python3
CONFIG := signoff/ulutrimref.toml

.PHONY: all deps netlists gmid check-generated test signoff sim m1-offset crossings layout layout-picture clean

all: deps check-generated layout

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
	cmp build/generated/ip/utr_mr.spice ip/utr_mr.spice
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

# design run: M1 threshold moved 20 mV either way, trimmed TC at every corner (schematic core)
m1-offset:
	rm -rf build/m1-offset && mkdir -p build/m1-offset/tree
	git ls-files -z | xargs -0 tar cf - | tar xf - -C build/m1-offset/tree
	cd build/m1-offset/tree && patch -p1 < ../../../tests/cases/m1_offset.patch
	cd build/m1-offset/tree && signoff sim $(CONFIG) tc --schematic --corner tt,ss_cold,ff_hot --samples 0 \
		--at m1_offset=0.02,-0.02 --out ../out

# shortest benches at the crossings of the ranges, outside CI; every value, failures too, goes to doc/crossings.rst
CROSSINGS := ss_cold,ff_hot_low,ss_cold_caplow,ff_hot_caphigh,sf_cold,fs_cold,sf_hot,fs_hot
crossings: layout
	-signoff sim benches/crossings.toml startup stability psrr --corner $(CROSSINGS) --samples 0 \
		--at code=0,64,127 --out build/crossings
	$(PYTHON) benches/crossings.py build/crossings/spec/values.csv doc/crossings.rst --corners $(CROSSINGS)

# draw utr_refcore into build/gds
layout:
	$(PYTHON) layout/utr_refcore.py

# picture of the drawn core for the docs, through KLayout's Python
layout-picture: layout
	$(PYTHON_EXE) layout/utr_refcore.py --picture doc/layout.png

clean:
	rm -rf build
