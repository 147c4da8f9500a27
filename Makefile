# illrail flow

KIT ?= sky130
PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= 2
ILLRAIL = $(PYTHON) -m illrail
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DESIGN = designs/$(KIT)
REBUILT = build/rebuilt
CONFIG = signoff/rrcomp_$(KIT).toml

.PHONY: all install tables ratio size netlist symbols predict design rebuilt layout pictures signoff test lock

all: design layout signoff

# install the tool and its test runner
install: build/installed.stamp
build/installed.stamp: pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

# sweep the devices at every corner, cached in build/tables
tables: install
	$(ILLRAIL) tables --kit $(KIT) --jobs $(JOBS)

# write the committed design views
ratio: tables
	$(ILLRAIL) ratio --kit $(KIT)

size: ratio
	$(ILLRAIL) size --kit $(KIT) --jobs $(JOBS)

netlist: size
	$(ILLRAIL) netlist --kit $(KIT)

symbols: size
	$(ILLRAIL) symbols --kit $(KIT)

predict: size
	$(ILLRAIL) predict --kit $(KIT)

design: netlist symbols predict

# rebuild the same views into build/rebuilt, for signoff to compare with the committed ones
rebuilt: tables
	$(ILLRAIL) ratio --kit $(KIT) --output $(REBUILT)/$(DESIGN)/ratio.json
	$(ILLRAIL) size --kit $(KIT) --jobs $(JOBS) --ratio $(REBUILT)/$(DESIGN)/ratio.json --output $(REBUILT)/$(DESIGN)/rrcomp.json
	$(ILLRAIL) netlist --kit $(KIT) --design $(REBUILT)/$(DESIGN)/rrcomp.json --output $(REBUILT)/cells/$(KIT)
	$(ILLRAIL) symbols --kit $(KIT) --design $(REBUILT)/$(DESIGN)/rrcomp.json --output $(REBUILT)/xschem/$(KIT)
	$(ILLRAIL) predict --kit $(KIT) --design $(REBUILT)/$(DESIGN)/rrcomp.json --output $(REBUILT)/$(DESIGN)/prediction.json

# draw the layouts from the committed design file, rrgm around the rrin just drawn
layout: build/gds/rrin.gds build/gds/rrgm.gds

build/gds/rrin.gds: layout/rrin.tcl layout/devices.tcl $(DESIGN)/rrcomp.json
	mkdir -p build/gds
	$(MAGIC) layout/rrin.tcl

build/gds/rrgm.gds: layout/rrgm.tcl layout/devices.tcl build/gds/rrin.gds $(DESIGN)/rrcomp.json
	$(MAGIC) layout/rrgm.tcl

# render each drawn cell for the guides
pictures: layout
	$(PYTHON_EXE) layout/render.py build/gds/rrin.gds doc/rrin.png
	$(PYTHON_EXE) layout/render.py build/gds/rrgm.gds doc/rrgm.png --width 1600 --notes build/gds/rrgm.notes

# judge everything that was just built
signoff: rebuilt layout
	signoff run $(CONFIG)

test: install
	$(PYTHON) -m pytest -q

# copy the locked limits into the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .
