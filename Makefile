# Cirtrak make targets
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CORNER ?= tt
VCC ?= 3.3
TEMP ?= 27
RUN := build/sim/$(CORNER)_$(VCC)V_$(TEMP)C

.PHONY: sim test probes signoff crossings sfdr-sweep plots compare trim-sweep model-check layout layout-png extract clean

# whole circuit, coherent FFT at any corner, supply and temperature, on the extracted front end
# (NETLIST=schematic runs the front end's schematic instead)
NETLIST ?= extracted
ifeq ($(NETLIST),schematic)
SIM_CELLS :=
SIM_NETLIST := the schematic of every block
else ifeq ($(NETLIST),extracted)
SIM_CELLS := --extracted th_front=build/extracted/th_front.spice
SIM_NETLIST := the front end extracted from build/gds/th_front.gds, the other blocks from their schematics
else
$(error NETLIST is extracted or schematic, not $(NETLIST))
endif

sim:
	$(if $(SIM_CELLS),$(MAKE) layout && signoff extract signoff/cirtrak.toml th_front)
	$(PYTHON) scripts/run_deck.py benches/sfdr.sp --process $(CORNER) --vcc $(VCC) --temp $(TEMP) --out $(RUN) --progress $(SIM_CELLS)
	SIGNOFF_DIR=$(RUN) $(PYTHON) scripts/sfdr.py --bin 29
	SIGNOFF_DIR=$(RUN) $(PYTHON) scripts/function_fit.py --count 128
	@echo "netlist: $(SIM_NETLIST)"

test:
	$(PYTHON) scripts/hbt_probes.py --check
	$(PYTHON) -m pytest -q tests

probes:
	$(PYTHON) scripts/hbt_probes.py

signoff:
	signoff run signoff/cirtrak.toml

# function and stress at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: layout
	signoff extract signoff/cirtrak.toml th_front
	$(PYTHON) scripts/crossings.py --jobs 4

# SFDR against input frequency at the three corners, outside CI; writes doc/sfdr_sweep.md and,
# with matplotlib, doc/plots/sfdr_sweep.png
sfdr-sweep: layout
	signoff extract signoff/cirtrak.toml th_front
	$(PYTHON) scripts/sfdr_sweep.py --jobs 5

# datasheet curves and tables at tt on the extracted front end, into doc/plots; outside CI, and
# it needs matplotlib (pip install -r requirements-plots.txt)
plots: layout
	signoff extract signoff/cirtrak.toml th_front
	$(PYTHON) scripts/datasheet_plots.py --jobs 2

# hold-mode feedthrough of Cirtrak against a plain switched emitter follower, schematic cores at
# tt, outside CI; the reference's Q2 must stay off through every hold at ss_cold and ff_hot first
compare:
	$(PYTHON) scripts/sef_vbe.py
	$(PYTHON) scripts/compare.py --jobs 2

# every gain and offset code at the three corners by operating points, outside CI; writes doc/trim
trim-sweep: layout
	signoff extract signoff/cirtrak.toml th_front
	$(PYTHON) scripts/trim_sweep.py --jobs 3

# the model against doc/trim at every code and corner, and against the transistor benches at tt
model-check: layout
	$(PYTHON) scripts/model_check.py

# drawn core and front end: GDS from the klayout.db scripts, then the kit's DRC on one thread,
# the LVS match, and the wiring on the nets that set linearity and the P/N match
PDK_DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
DRAWN = th_core th_front

layout:
	$(PYTHON_EXE) layout/th_core.py build/gds/th_core.gds
	$(PYTHON_EXE) layout/th_front.py build/gds/th_front.gds

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/th_front.gds doc/th_front_layout.png 1000 1200

extract: layout
	for cell in $(DRAWN); do \
	  rm -rf build/drc/$$cell && \
	  $(PYTHON) $(PDK_DRC) --path=build/gds/$$cell.gds --topcell=$$cell --mp=1 --density_thr=1 --no_density --run_dir=build/drc/$$cell && \
	  $(PYTHON) layout/drc_count.py build/drc/$$cell/$${cell}_$${cell}_full.lyrdb || exit 1; \
	done
	signoff extract signoff/th_core.toml th_core
	signoff extract signoff/th_front.toml th_front
	$(PYTHON) scripts/wiring.py build/extracted/th_front.spice --nets xcore_hp xcore_xsp_b xcore_xsp_e2 clktp clktn clkhp clkhn

clean:
	rm -rf build
