CONFIG  := signoff/bazmdac.toml
CORNER  ?= tt_1v20_27c
SEED    ?= 1
PYTHON  ?= python3

RTL     := rtl/dither_lfsr.sv rtl/dither_cosim.sv

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: typ corners mc crossings test rtl model layout pex picture cal datasheet

# LOGIC FOR D_COSIM
rtl: build/rtl/dither build/rtl/reset_bench

build/rtl/dither: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# Icarus warns that it makes some always_comb blocks sensitive to whole vectors; that is harmless here.
build/rtl/reset_bench: rtl/dither_lfsr.sv rtl/calibration.sv benches/reset_bench.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^ 2> build/rtl/reset_bench.log || { cat build/rtl/reset_bench.log; exit 1; }

# VERILATOR BINARIES
# Built here, never in a run folder, so a bench only runs them.
VERILATOR   := verilator --binary --timing --timescale 1ns/1ps -O3 -Wno-fatal --x-assign unique --x-initial unique
MODEL       := model/stage_model.sv
CALIBRATION := rtl/dither_lfsr.sv rtl/calibration.sv

model: build/model/logic_bench

build/model/logic_bench: $(MODEL) $(CALIBRATION) benches/logic_bench.sv
	mkdir -p build/model
	$(VERILATOR) --top-module logic_bench --Mdir build/model/logic_bench.d -o logic_bench $^
	cp build/model/logic_bench.d/logic_bench $@

# LAYOUT
# Magic prints a line for every placed instance; its log is kept and only the area is shown.
layout: build/layout/array.gds

build/layout/array.gds: layout/array.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/array.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/magic.log; echo "make layout: no GDS written" >&2; exit 1; }
	@grep "array area" build/layout/magic.log

pex: layout
	signoff extract signoff/array.toml array

picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/array.gds doc/array.png

# SIMULATION
typ: rtl layout
	signoff sim $(CONFIG) stage_typ --corner tt_1v20_27c

corners: rtl layout
	signoff sim $(CONFIG) stage_typ --corner $(CORNER)

mc: rtl layout
	signoff sim $(CONFIG) subadc --corner tt_1v20_27c --samples 20 --seed $(SEED)
	signoff sim $(CONFIG) capacitors --corner tt_1v20_27c --samples 20 --seed $(SEED)
	signoff sim $(CONFIG) offset --corner tt_1v20_27c --samples 8 --seed $(SEED)

# CROSSINGS
# Each block's shortest bench where the signoff corners do not go; run once outside CI.
CROSSINGS := ss_1v08_m40c,ff_1v08_95c,ss_1v08_95c_bcs,ff_1v32_m40c_wcs

crossings: rtl layout
	signoff sim benches/crossings.toml clockgen subadc capacitors ota loop noise settling thresholds startup \
		--corner $(CROSSINGS) --out build/crossings

test: rtl layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/array.toml
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

# NOT BUILT YET
cal datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
