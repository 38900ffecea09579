CONFIG  := signoff/bazmdac.toml
CORNER  ?= tt_1v20_27c
SEED    ?= 1
PYTHON  ?= python3

RTL     := rtl/dither_lfsr.sv rtl/dither_cosim.sv

.PHONY: typ corners mc test rtl layout pex cal datasheet

# LOGIC FOR D_COSIM
rtl: build/rtl/dither

build/rtl/dither: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# SIMULATION
typ: rtl
	signoff sim $(CONFIG) stage_typ --corner tt_1v20_27c

corners: rtl
	signoff sim $(CONFIG) stage_typ --corner $(CORNER)

mc: rtl
	signoff sim $(CONFIG) subadc --corner tt_1v20_27c --samples 20 --seed $(SEED)
	signoff sim $(CONFIG) capacitors --corner tt_1v20_27c --samples 20 --seed $(SEED)
	signoff sim $(CONFIG) offset --corner tt_1v20_27c --samples 8 --seed $(SEED)

test: rtl
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "--- signoff/pending"
	@cat signoff/pending

# NOT BUILT YET
layout pex cal datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1
