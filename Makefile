# UluTrimRef build and checks

PYTHON ?= python3
CONFIG := signoff/ulutrimref.toml

.PHONY: all deps netlists gmid check-generated test signoff sim m1-offset crossings model model-long ramp-long layout layout-picture clean

all: deps check-generated layout model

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

# trim results of build/signoff/ulutrimref over the mismatch samples, for the datasheet
.PHONY: trim-summary
trim-summary:
	$(PYTHON) -m trim.summary build/signoff/ulutrimref --markdown doc/trim_summary.md --histogram doc/trim_histogram.png

# design run: M1 threshold moved 20 mV either way, trimmed TC at every corner (schematic core)
m1-offset:
	rm -rf build/m1-offset && mkdir -p build/m1-offset/tree
	git ls-files -z | xargs -0 tar cf - | tar xf - -C build/m1-offset/tree
	cd build/m1-offset/tree && patch -p1 < ../../../tests/cases/m1_offset.patch
	cd build/m1-offset/tree && signoff sim $(CONFIG) tc --schematic --corner tt,ss_cold,ff_hot --samples 0 \
		--at m1_offset=0.02,-0.02 --out ../out

# shortest benches at the crossings of the ranges, outside CI; every value, failures too, goes to doc/crossings.rst
# The headroom runs use the schematic cells, because only they keep the device names that @m probes need.
CROSSINGS := ss_cold,ff_hot_low,ss_cold_caplow,ff_hot_caphigh,sf_cold,fs_cold,sf_hot,fs_hot,ss_hot,ff_cold
HEADROOM_CORNERS := tt,ss_hot,ff_hot_low,sf_hot,fs_hot
crossings: layout
	-signoff sim benches/crossings.toml startup stability psrr --corner $(CROSSINGS) --samples 0 \
		--at code=0,64,127 --out build/crossings
	rm -rf build/crossings-headroom
	-signoff sim benches/crossings.toml headroom --schematic --corner $(HEADROOM_CORNERS) --samples 0 -j 3 \
		--at code=127 --at vdd=1.62 --at temp=125 --out build/crossings-headroom
	$(PYTHON) benches/crossings.py doc/crossings.rst --values build/crossings/spec/values.csv --corners $(CROSSINGS) \
		--headroom build/crossings-headroom --headroom-corners $(HEADROOM_CORNERS)

# compile the Verilog-A model, as the model bench does in each run folder
model:
	mkdir -p build/model
	openvaf model/ulutrimref.va -o build/model/ulutrimref.osdi

# every code at every temperature through the model, fitted at each corner; outside CI
model-long: layout
	rm -rf build/model-long
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model-long/fit
	$(PYTHON) -m model.long build/model-long/fit/spec/model doc/model_long.rst --work build/model-long/work

# 10 ms supply ramps at tt, hot and cold, with the drawn cells; outside CI, figures into doc/ramp_long.rst
ramp-long: layout
	rm -rf build/ramp-long
	-signoff sim $(CONFIG) ramp --corner tt --samples 0 -j 3 --at ramp=0.01 --at temp=-40,125 \
		--at vdd=1.62,1.8 --out build/ramp-long
	{ printf 'Start-up on a 10 ms supply ramp\n===============================\n\n'; \
	  printf 'These figures come from the ramp bench with a 10 ms ramp from 0 V into 100 pF at code 0, at tt, '; \
	  printf 'with the extracted utr_refcore, utr_buffer and utr_startup (commit %s). ' "$$(git rev-parse --short HEAD)"; \
	  printf 'Settling is counted from the end of the ramp to the last point outside 1%% of the operating point '; \
	  printf 'at the final supply, so 0 means that VREF was already settled when the supply reached its '; \
	  printf 'final value, and a reference that never starts reads 150 us. The run is '; \
	  printf '`make ramp-long` in build/ramp-long and is not part of CI.\n\n'; \
	  printf '========================================  ===========\n'; \
	  printf 'Run                                       Settling us\n'; \
	  printf '========================================  ===========\n'; \
	  awk -F, '$$1 == "ramp_slow" { printf "%-40s  %s\n", $$2, $$3 }' build/ramp-long/spec/values.csv; \
	  printf '========================================  ===========\n'; } > doc/ramp_long.rst

# draw the cells and the macro into build/gds, and the macro's abstract into build/lef
MACRO_PINS := VDD:power,VSS:ground,TRIM0:input,TRIM1:input,TRIM2:input,TRIM3:input,TRIM4:input,TRIM5:input,TRIM6:input,VREF:output,PD:input
layout:
	$(PYTHON) layout/utr_refcore.py
	$(PYTHON) layout/utr_buffer.py
	$(PYTHON) layout/utr_startup.py
	$(PYTHON) layout/utr_power.py
	$(PYTHON) layout/ulutrimref.py
	$(PYTHON) layout/lef.py build/gds/ulutrimref.gds ulutrimref build/lef/ulutrimref.lef --ports $(MACRO_PINS)

# pictures of the drawn core and the whole macro for the docs, through KLayout's Python
layout-picture: layout
	$(PYTHON_EXE) layout/utr_refcore.py --picture doc/layout.png
	$(PYTHON_EXE) layout/ulutrimref.py --picture doc/macro.png

clean:
	rm -rf build

# datasheet curves and figures, outside CI, into build/datasheet
# TRIMMED_CODES are the codes that the tc bench chose at each corner without mismatch. They must be
# updated whenever the trim changes, because tcsweep plots VREF at exactly these codes.
DATASHEET_CONFIG := benches/datasheet.toml
DATASHEET_CORNERS := tt,ss_cold,ff_hot
TRIMMED_CODES ?= tt:62 ss_cold:38 ff_hot:84

.PHONY: datasheet-data plots

datasheet-data: layout
	rm -rf build/datasheet
	signoff sim $(DATASHEET_CONFIG) noise regulation psrrsweep --corner $(DATASHEET_CORNERS) \
		--samples 0 -j 3 --out build/datasheet/code64
	signoff sim $(DATASHEET_CONFIG) supplystep --corner $(DATASHEET_CORNERS) --samples 0 -j 3 \
		--at vdd=1.8 --out build/datasheet/supplystep
	signoff sim $(DATASHEET_CONFIG) groundstep --corner $(DATASHEET_CORNERS) --samples 0 -j 3 \
		--at vdd=1.8 --out build/datasheet/groundstep
	signoff sim $(DATASHEET_CONFIG) sampledload --corner $(DATASHEET_CORNERS) --samples 0 -j 3 \
		--out build/datasheet/sampledload
	signoff sim $(DATASHEET_CONFIG) startupwave --corner $(DATASHEET_CORNERS) --samples 0 -j 3 \
		--at temp=-40,125 --at vdd=1.8 --out build/datasheet/startup
	signoff sim $(DATASHEET_CONFIG) trimcurvewave --corner $(DATASHEET_CORNERS) --samples 0 -j 3 \
		--at temp=27 --at vdd=1.8 --out build/datasheet/trimcurve
	for entry in $(TRIMMED_CODES); do \
		corner=$${entry%:*}; code=$${entry#*:}; \
		signoff sim $(DATASHEET_CONFIG) tcsweep --corner $$corner --samples 0 --at code=$$code \
			--out build/datasheet/tcsweep_$$corner || exit 1; \
	done

# datasheet plots and figure table into doc/, from build/datasheet
plots:
	$(PYTHON) doc/plots.py build/datasheet doc
