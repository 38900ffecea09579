CONFIG  := signoff/bazmdac.toml
CORNER  ?= tt_1v20_27c
SEED    ?= 1
PYTHON  ?= python3

RTL     := rtl/dither_lfsr.sv rtl/dither_cosim.sv

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: typ corners mc crossings test rtl model layout pex picture cal datasheet

# LOGIC FOR D_COSIM
rtl: build/rtl/dither build/rtl/thresholds build/rtl/subadc build/rtl/reset_bench

build/rtl/dither: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# One Icarus instance runs in an ngspice process, so the thresholds bench has the LFSR and the
# search in one module.
build/rtl/thresholds: rtl/thresholds_cosim.sv rtl/threshold_search.sv rtl/dither_lfsr.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/subadc: rtl/subadc_cosim.sv rtl/threshold_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Icarus warns that it makes some always_comb blocks sensitive to whole vectors; that is harmless here.
# make cal prints the partial sums every 4 conversions.
COSIM   := rtl/calibration_cosim.sv rtl/calibration.sv rtl/dither_lfsr.sv

build/rtl/calibration: $(COSIM)
	mkdir -p build/rtl
	iverilog -g2012 -P calibration_cosim.REPORT=4 -o $@ $(COSIM) 2> build/rtl/calibration.log || { cat build/rtl/calibration.log; exit 1; }

build/rtl/reset_bench: rtl/dither_lfsr.sv rtl/calibration.sv benches/reset_bench.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^ 2> build/rtl/reset_bench.log || { cat build/rtl/reset_bench.log; exit 1; }

# VERILATOR BINARIES
# Built here, never in a run folder, so a bench only runs them. -Os is Verilator's default; -O2
# runs the calibration testbench about a quarter faster.
VERILATOR   := verilator -Wno-fatal -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"
MODEL       := model/stage_model.sv
LOGIC       := rtl/dither_lfsr.sv rtl/calibration.sv
CALIBRATION := benches/calibration_tb.sv $(MODEL) $(LOGIC) benches/calibration_main.cpp

model: build/model/stage_model_bench build/model/calibration build/model/logic_bench

build/model/stage_model_bench: $(MODEL) model/stage_model_bench.sv
	mkdir -p build/model
	$(VERILATOR) --binary --timing -j 2 --top-module stage_model_bench -Mdir build/model/stage_model_bench.obj -o ../stage_model_bench $^

build/model/calibration: $(CALIBRATION)
	mkdir -p build/model
	$(VERILATOR) --cc --exe --build --top-module calibration_tb -Mdir build/model/calibration_obj -o ../calibration $(CALIBRATION) > build/model/calibration.log 2>&1 \
		|| { tail -n 30 build/model/calibration.log; exit 1; }

build/model/logic_bench: $(MODEL) $(LOGIC) benches/logic_bench.sv
	mkdir -p build/model
	verilator --binary --timing --timescale 1ns/1ps -O3 -Wno-fatal --x-assign unique --x-initial unique \
		--top-module logic_bench --Mdir build/model/logic_bench.d -o logic_bench $^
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

test: rtl model layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/array.toml
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

# CALIBRATION
# The logic with the transistor stage in d_cosim for 24 conversions, then the model with the logic
# to convergence; both at typical and without mismatch.
cal: rtl model layout build/rtl/calibration
	signoff sim benches/cal.toml calibration_cosim --corner tt_1v20_27c --out build/cal/cosim
	@grep -h "calibration" build/cal/cosim/spec/calibration_cosim/tt_1v20_27c/run.log | tail -n 8
	signoff sim $(CONFIG) calibration --corner tt_1v20_27c --samples 0 --out build/cal/model

# DATASHEET
# From the last signoff run of $(CONFIG), which must have run every bench.
datasheet: layout
	$(PYTHON) doc/datasheet.py
