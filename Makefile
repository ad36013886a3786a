# gestep: thick-oxide cells for IHP SG13G2

export PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON := $(VENV)/bin/python
# klayout-pex needs Python 3.12, so it has a venv of its own
PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV := build/kpex-venv
KPEX_VERSION := 0.6.12
CONFIG := signoff/gestep.toml
STANDBY := signoff/gestep_standby.toml
# the drawn cells; a CDL with no layout script yet is a schematic in design and is not built
CELLS := $(patsubst layout/gestep_%.py,%,$(wildcard layout/gestep_*.py))
SCRIPTS := $(CELLS:%=build/layout/gestep_%.py)
GDS := $(CELLS:%=build/gds/gestep_%.gds)
SOURCES := $(wildcard gestep/*.py gestep/*/*.py) gestep/rules/sg13g2.toml

.PHONY: all install kpex-venv rules place cells lef lib standby verilog datasheet leakcheck views block update drc z3 lvs pex shifters leakage test pending clean

all: views

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

kpex-venv: $(KPEX_VENV)/installed

$(KPEX_VENV)/installed:
	@test -x $(PYTHON312) || { echo "no Python 3.12 at $(PYTHON312), which klayout-pex needs; set PYTHON312"; exit 1; }
	$(PYTHON312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet --disable-pip-version-check klayout-pex==$(KPEX_VERSION)
	touch $@

rules: install
	$(PYTHON) -m gestep rules

# the layout scripts are rebuilt into build/ and compared with the committed ones by signoff
place: install
	$(PYTHON) -m gestep place $(CELLS) --check --pending signoff/pending --solver cpsat --out build/layout

cells: install
	@test -n "$(wildcard build/layout/gestep_*.py)" || { echo "no layout scripts in build/layout; run make place"; exit 1; }
	@set -e; for script in build/layout/gestep_*.py; do \
	  name=$$(basename $$script .py); \
	  $(PYTHON) $$script build/gds/$$name.gds; \
	  echo "wrote build/gds/$$name.gds"; \
	done

lef: install
	$(PYTHON) -m gestep lef $(CELLS) --gds-dir build/gds --out build/lef

# Liberty from scratch: extraction, every arc and leakage state at both 3.3 V corners, then the standby
# study, which sets the standby supply, and the logic cells' Liberty there
lib: install
	signoff extract $(CONFIG)
	$(PYTHON) -m gestep lib $(CELLS) --out build/lib
	$(PYTHON) -m gestep standby --out build/reports/standby.rst --config build/standby/gestep_standby.toml
	$(PYTHON) -m gestep lib --limits build/standby/gestep_standby.toml --out build/lib

# the standby study's report and configuration, compared with the committed ones
standby:
	@diff -u $(STANDBY) build/standby/gestep_standby.toml || \
	  { echo "$(STANDBY) differs from the one the standby study wrote"; exit 1; }
	@diff -u doc/reports/standby.rst build/reports/standby.rst || \
	  { echo "doc/reports/standby.rst differs from the rebuilt report in build/reports"; exit 1; }

verilog: install
	$(PYTHON) -m gestep verilog $(CELLS) --lib build/lib/typ_3p30V_25C/gestep_typ_3p30V_25C.lib --out build/verilog

datasheet: install
	$(PYTHON) -m gestep datasheet $(CELLS) --libs build/lib --out build/datasheets

leakcheck: install
	$(PYTHON) -m gestep leakcheck --libs lib
	$(PYTHON) -m gestep leakcheck --libs lib --limits $(STANDBY)

views: place cells lef lib verilog datasheet

# the routed block: Yosys, an equivalence check against the RTL, OpenROAD, then the GDS with our cells
block: install
	rm -rf build/block
	mkdir -p build/block
	TMPDIR=/tmp yosys -q -l build/block/synth.log block/synth.ys
	TMPDIR=/tmp yosys -q -l build/block/equiv.log block/equiv.ys
	openroad -exit -threads 1 -no_init block/flow.tcl > build/block/flow.log 2>&1 || \
	  { tail -20 build/block/flow.log; echo "openroad failed; see build/block/flow.log"; exit 1; }
	$(PYTHON) block/stream.py build/block/aon_ctrl.def build/gds build/block/aon_ctrl.gds --png build/block/aon_ctrl.png
	$(PYTHON) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$(CURDIR)/build/block/aon_ctrl.gds \
	  --topcell=aon_ctrl --run_mode=deep --mp=1 --density_thr=1 --antenna_only \
	  --run_dir=$(CURDIR)/build/block/antenna > build/block/antenna.log 2>&1 || \
	  { tail -5 build/block/antenna.log; echo "the kit's antenna rules fail on the block"; exit 1; }
	@# the kit's density rules fail on so small a block (plan:block:density); any other failure stops here
	@status=0; $(PYTHON) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
	  --path=$(CURDIR)/build/block/aon_ctrl.gds --topcell=aon_ctrl --run_mode=deep --mp=1 --density_thr=1 \
	  --density_only --run_dir=$(CURDIR)/build/block/density > build/block/density.log 2>&1 || status=$$?; \
	  $(PYTHON) block/density.py build/block/density.log $$status

# copy the rebuilt views over the committed ones
update: views
	cp build/layout/gestep_*.py layout/
	cp build/lef/*.lef lef/
	for corner in build/lib/*/; do mkdir -p lib/$$(basename $$corner); cp $$corner*.lib lib/$$(basename $$corner)/; done
	cp build/verilog/*.v verilog/
	cp build/datasheets/*.md build/datasheets/*.png doc/datasheets/
	cp build/standby/gestep_standby.toml $(STANDBY)
	cp build/reports/standby.rst doc/reports/

drc:
	signoff run $(CONFIG) --only drc,abutment

z3: install
	$(PYTHON) -m gestep solve $(CELLS) --solver z3 --check

lvs:
	signoff run $(CONFIG) --only lvs

# the sign-off extraction (Magic), then every shifter a second time with klayout-pex
pex: install kpex-venv
	signoff extract $(CONFIG)
	KPEX=$(KPEX_VENV)/bin/kpex $(PYTHON) -m gestep kpex --out build/kpex

# the leakage report against the kit's cells, which klayout-pex extracts, compared with the committed one
leakage: install kpex-venv
	KPEX=$(KPEX_VENV)/bin/kpex $(PYTHON) -m gestep leakage --out build/reports/leakage.rst
	@diff -u doc/reports/leakage.rst build/reports/leakage.rst || \
	  { echo "doc/reports/leakage.rst differs from the rebuilt report in build/reports"; exit 1; }

# the shifter report, rebuilt into build/ and compared with the committed one
shifters: install
	$(PYTHON) -m gestep shifters --pending signoff/pending --out build/reports/shifters.rst
	@diff -u doc/reports/shifters.rst build/reports/shifters.rst || \
	  { echo "doc/reports/shifters.rst differs from the rebuilt report in build/reports"; exit 1; }

# the faults' own commands call python, which must be the one with our packages
test: install
	$(PYTHON) -m pytest -q -n auto
	$(PYTHON) -m gestep leakcheck --libs lib
	$(PYTHON) -m gestep leakcheck --libs lib --limits $(STANDBY)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(STANDBY)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

clean:
	rm -rf build/layout build/gds build/lef build/lib build/char build/verilog build/datasheets build/signoff build/extracted \
	  build/kpex build/shifters build/reports build/block build/standby build/leakage
