PYTHON ?= python3
DESIGN ?= hv_demo
.PHONY: all views gds lef diffusion lib verilog benches flow update test signoff clean

all: views diffusion lib verilog benches flow signoff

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
update: views lib verilog benches
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/
	rm -f benches/*.sp
	cp build/benches/*.sp benches/

test:
	$(PYTHON) -m pytest -q tests

signoff: views lib verilog benches flow
	@echo "== make $@ starts at $$(date +%T)"
	signoff run signoff/hvlib.toml

clean:
	rm -rf build
