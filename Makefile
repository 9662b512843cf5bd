PYTHON ?= python3
PDK_ROOT ?= /opt/pdk

.PHONY: all setup osdi cosim gds pex klvs tables test loop vco pump cycles model logic drift reset flow noise crossings core signoff clean

all: osdi cosim

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

osdi: build/osdi/vco.osdi

build/osdi/vco.osdi: model/vco.va
	mkdir -p build/osdi
	openvaf model/vco.va -o $@

# LOGIC FOR D_COSIM
# vlnggen writes its library and work folder into the current directory, so it runs in build/cosim.
cosim: build/cosim/ctrl_cosim.so

build/cosim/ctrl_cosim.so: model/ctrl_cosim.v $(wildcard rtl/*.sv)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && { ngspice vlnggen -- --top-module ctrl_cosim $(abspath $^) > vlnggen.log 2>&1; \
	  test -f ctrl_cosim.so || { tail -n 30 vlnggen.log; exit 1; }; }

# DRAWN OSCILLATOR CORE
gds: build/gds/vco_core.gds

build/gds/vco_core.gds: layout/vco_core.py
	mkdir -p build/gds
	$(PYTHON) layout/vco_core.py $@

# Magic's netlist of the core, matched to the schematic, with its identical fingers merged
pex: build/pex/vco_core.spice

build/pex/vco_core.spice: build/gds/vco_core.gds spice/vco_core.spice layout/merge_fingers.py
	mkdir -p build/pex
	signoff extract signoff/vco_core.toml vco_core -D netlist= > build/pex/extract.log 2>&1 || { tail -n 20 build/pex/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice $@

# THE KIT'S KLAYOUT LVS OF THE CORE
# Magic does not extract rfmode, so the kit's own extraction shows whether each varactor is drawn
# as the rfnmos cell (rfmode=1) and every other device as a plain one (rfmode=0).
klvs: build/gds/vco_core.gds
	rm -rf build/klvs
	mkdir -p build/klvs
	$(PYTHON) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/vco_core.gds \
	  --topcell=vco_core --run_mode=deep --net_only --run_dir=build/klvs > build/klvs/run.log 2>&1 \
	  || { tail -n 20 build/klvs/run.log; exit 1; }
	$(PYTHON) layout/rfmode_check.py build/klvs/vco_core_extracted.cir spice/vco_core.spice vco_core

tables:
	$(PYTHON) tables/generate.py

test: setup osdi cosim
	$(PYTHON) -m pytest -q tests

# SETTLING RUN AT TYPICAL AND ITS PLOT
loop: setup osdi gds pex
	signoff sim signoff/sarfwd.toml loop --corner typical
	$(PYTHON) benches/plot_lock.py build/signoff/sarfwd.sim.loop/spec/loop/typical --output doc/plots/lock_typical.png

vco pump cycles: setup osdi gds pex
	signoff sim signoff/sarfwd.toml $@ --corner typical

# MODEL FITS, LOOP CASES AND COLD START AT TYPICAL, AND THE COLD START'S PLOT
model: setup osdi cosim gds pex
	signoff sim signoff/sarfwd.toml model --corner typical
	$(PYTHON) benches/plot_start.py build/signoff/sarfwd.sim.model/spec/model/typical --output doc/plots/start_typical.png

logic drift reset: setup osdi cosim gds pex
	signoff sim signoff/sarfwd.toml $@ --corner typical

# THE LOGIC THROUGH THE KIT'S OPENROAD FLOW, AND THE ROUTED BLOCK'S PLOT
flow: setup
	signoff sim signoff/sarfwd.toml flow
	$(PYTHON) benches/plot_logic_layout.py build/signoff/sarfwd.sim.flow/spec/flow/typical

# NOISE BUDGET AT THE SLOW CORNER, WHERE THE JITTER ROW BINDS, AND ITS PLOT
noise: setup osdi gds pex
	signoff sim signoff/sarfwd.toml noise --corner slow
	$(PYTHON) benches/plot_noise.py build/signoff/sarfwd.sim.noise/spec/noise/slow/budget.json

# BLOCK BENCHES AT THE CROSSINGS, OUTSIDE CI
crossings: setup osdi cosim gds pex
	$(PYTHON) benches/crossings.py

# THE DRAWN CORE ALONE: DRC, LVS, EXTRACTION AND ITS RANGE
core: setup osdi gds pex
	signoff run signoff/vco_core.toml

signoff: setup osdi cosim gds pex
	signoff run signoff/vco_core.toml
	signoff run signoff/sarfwd.toml

clean:
	rm -rf build
