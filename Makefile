# Cirtrak make targets
PYTHON ?= python3
CORNER ?= tt
VCC ?= 3.3
TEMP ?= 27
RUN := build/sim/$(CORNER)_$(VCC)V_$(TEMP)C

.PHONY: sim test probes signoff crossings trim-sweep model-check layout extract clean

# whole circuit, coherent FFT at any corner, supply and temperature
sim:
	$(PYTHON) scripts/run_deck.py benches/sfdr.sp --process $(CORNER) --vcc $(VCC) --temp $(TEMP) --out $(RUN)
	SIGNOFF_DIR=$(RUN) $(PYTHON) scripts/sfdr.py --bin 29
	SIGNOFF_DIR=$(RUN) $(PYTHON) scripts/function_fit.py --count 128

test:
	$(PYTHON) scripts/hbt_probes.py --check
	$(PYTHON) -m pytest -q tests

probes:
	$(PYTHON) scripts/hbt_probes.py

signoff:
	signoff run signoff/cirtrak.toml

# function and stress at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py --jobs 4

trim-sweep model-check layout extract:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
