# alta-sar build targets

PYTHON ?= python3
GMID := build/gmid
# Cores found on this machine; signoff runs one bench a core
CORES := $(shell nproc)
CONFIG := signoff/sar_adc.toml

.PHONY: all setup gmid cdac preamp-sizing layout test converter-tt clean

all: gmid cdac cosim synth

include rtl/logic.mk
include benches/runs.mk

# Python packages
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

# gm/ID sweeps and tables
gmid: $(GMID)/sg13_lv_nmos_tables.txt

$(GMID)/sg13_lv_nmos_tables.txt: scripts/gmid_sweep.py altasar/gmid.py
	$(PYTHON) scripts/gmid_sweep.py --out $(GMID)

preamp-sizing: gmid
	$(PYTHON) scripts/size_preamp.py --sweep $(GMID)/sg13_lv_nmos.txt

# Capacitor DAC netlist
# The committed netlist must equal the generator's output.
cdac:
	@mkdir -p build
	$(PYTHON) scripts/gen_cdac.py build/cdac.spice
	cmp build/cdac.spice spice/cdac.spice

# Comparator core layout
# Magic leaves EXTBlock off the rppd bodies, so it is added to the GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/magic.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/comparator.tcl > magic.log 2>&1 < /dev/null
	$(PYTHON_EXE) layout/extblock.py build/layout/magic.gds $@

# Unit tests, then the sign-off run
test: all layout
	$(PYTHON) -m pytest -v
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/comparator.gds comparator
	signoff run -j $(CORES) signoff/comparator.toml
	signoff run -j $(CORES) $(CONFIG)

# Whole converter at the typical corner, with its codes
converter-tt: all
	signoff sim $(CONFIG) converter --corner tt

clean:
	rm -rf build

# Latch-up and wide-metal rules on the comparator core
.PHONY: kit-rules

kit-rules: layout
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/comparator.gds comparator
