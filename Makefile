PYTHON ?= python3
DESIGN ?= hv_demo
.PHONY: all install views gds lef diffusion lib verilog compare benches flow update test signoff clean

all: install views diffusion lib verilog compare benches flow signoff

# SET-UP: the Python packages of requirements.txt, and the Debian packages of the tools that the build and
# the tests call (tool:package), each only where its tool is missing; Icarus Verilog runs the routed
# block's bench and its tests, patch applies the planted faults
APT_TOOLS ?= iverilog:iverilog vvp:iverilog patch:patch
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

install:
	@echo "== make $@ starts at $$(date +%T)"
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@missing=""; \
	for pair in $(APT_TOOLS); do \
	  command -v $${pair%%:*} >/dev/null || missing="$$missing $${pair#*:}"; \
	done; \
	if [ -n "$$missing" ]; then \
	  echo "== apt-get install$$missing"; \
	  $(SUDO) apt-get update -qq && $(SUDO) apt-get install -y -qq $$(echo $$missing | tr ' ' '\n' | sort -u) || exit 1; \
	fi

views: gds lef

gds:
	@echo "== make $@ starts at $$(date +%T)"
	$(PYTHON) -m heavyoxide.build

lef: gds
	@echo "== make $@ starts at $$(date +%T)"
	$(PYTHON) -m heavyoxide.lef

# Diffusion islands and contact columns, which no check of signoff counts
diffusion: gds
	@echo "== make $@ starts at $$(date +%T)"
	$(PYTHON) -m heavyoxide.diffusion

lib: views
	@echo "== make $@ starts at $$(date +%T)"
	$(PYTHON) -m heavyoxide.characterize

verilog: lib
	@echo "== make $@ starts at $$(date +%T)"
	$(PYTHON) -m heavyoxide.verilog

# Static cells beside the kit's nearest cells, from the tt Liberty and the LEF
compare: lib
	@echo "== make $@ starts at $$(date +%T)"
	$(PYTHON) -m heavyoxide.kit_comparison --ours build/lib/heavyoxide_tt.lib --lef-dir build/lef \
	  --run "make compare, on the Liberty and LEF that make lib and make lef wrote"

# Keeper and charge-sharing deck pieces of the dynamic cells
benches:
	@echo "== make $@ starts at $$(date +%T)"
	$(PYTHON) -m heavyoxide.benches write

# Routed block: the flow on the hvSite platform, the row-end taps of its placement and the design's
# bench on the routed netlist
flow: views lib
	@echo "== make $@ starts at $$(date +%T)"
	bash flow/run.sh $(DESIGN)
	$(PYTHON) -m heavyoxide.taps build/flow/$(DESIGN)/6_final.def
	$(PYTHON) -m heavyoxide.demo build/flow/$(DESIGN)/6_final.v --design $(DESIGN)

# Built LEF, Liberty, models and decks replace the committed ones
update: views lib verilog compare benches
	cp build/lef/*.lef lef/
	cp build/doc/kit_comparison.md doc/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/
	rm -f benches/*.sp
	cp build/benches/*.sp benches/

test: install
	$(PYTHON) -m pytest -q tests

signoff: views lib verilog compare benches flow
	@echo "== make $@ starts at $$(date +%T)"
	signoff run signoff/hvlib.toml

clean:
	rm -rf build
