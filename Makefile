PYTHON ?= python3

.PHONY: all setup osdi cosim tables test loop vco pump cycles model start logic drift reset crossings signoff clean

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

tables:
	$(PYTHON) tables/generate.py

test: setup osdi cosim
	$(PYTHON) -m pytest -q tests

# SETTLING RUN AT TYPICAL AND ITS PLOT
loop: setup osdi
	signoff sim signoff/sarfwd.toml loop --corner typical
	$(PYTHON) benches/plot_lock.py build/signoff/sarfwd.sim.loop/spec/loop/typical --output doc/plots/lock_typical.png

vco pump cycles model: setup osdi
	signoff sim signoff/sarfwd.toml $@ --corner typical

# COLD START AT TYPICAL AND ITS PLOT
start: setup osdi cosim
	signoff sim signoff/sarfwd.toml start --corner typical
	$(PYTHON) benches/plot_start.py build/signoff/sarfwd.sim.start/spec/start/typical --output doc/plots/start_typical.png

logic drift reset: setup osdi cosim
	signoff sim signoff/sarfwd.toml $@ --corner typical

# BLOCK BENCHES AT THE CROSSINGS, OUTSIDE CI
crossings: setup osdi
	$(PYTHON) benches/crossings.py

signoff: setup osdi cosim
	signoff run signoff/sarfwd.toml

clean:
	rm -rf build
