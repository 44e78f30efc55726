PYTHON ?= python3
.PHONY: all views gds lef test signoff clean

all: views signoff

views: gds lef

gds:
	$(PYTHON) -m heavyoxide.build

lef: gds
	$(PYTHON) -m heavyoxide.lef

test:
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/hvlib.toml

clean:
	rm -rf build
