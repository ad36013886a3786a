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
LIMITS := signoff/gestep.limits.toml

# the drawn cells; a CDL with no layout script yet is a schematic in design and is not built
CELLS := $(patsubst layout/gestep_%.py,%,$(wildcard layout/gestep_*.py))
SCRIPTS := $(CELLS:%=build/layout/gestep_%.py)
GDS := $(CELLS:%=build/gds/gestep_%.gds)
LEFS := $(CELLS:%=build/lef/gestep_%.lef) build/lef/gestep_site.lef
NETLISTS := $(CELLS:%=build/extracted/gestep_%.spice)
# the shifters, whose VDDL port the kpex step looks for too
SHIFTERS := $(patsubst cells/gestep_%.cdl,%,$(shell grep -l -E '^\.SUBCKT .* VDDL( |$$)' $(CELLS:%=cells/gestep_%.cdl)))
KPEX_NETLISTS := $(SHIFTERS:%=build/kpex/gestep_%.spice)
CORNERS := typ_3p30V_25C slow_3p00V_125C
STANDBY_CORNERS := typ_standby slow_standby
LIBS := $(foreach corner,$(CORNERS),build/lib/$(corner)/gestep_$(corner).lib)
STANDBY_LIBS := $(foreach corner,$(STANDBY_CORNERS),build/lib/$(corner)/gestep_$(corner).lib)
STUDY := build/standby/gestep_standby.toml build/reports/standby.rst
MODELS := $(CELLS:%=build/verilog/gestep_%.v)
DATASHEETS := $(CELLS:%=build/datasheets/gestep_%.md)

# What each step imports. The argument parser (gestep/cli.py) is left out, because the recipes give every
# option that names a file or folder.
RULES := gestep/errors.py gestep/rules/__init__.py gestep/rules/sg13g2.toml gestep/template.py
PLACE_SOURCES := $(wildcard gestep/place/*.py) gestep/netlist.py gestep/pcells/__init__.py gestep/pcells/draw.py $(RULES)
PCELL_SOURCES := $(wildcard gestep/pcells/*.py) $(RULES)
LEF_SOURCES := gestep/views/lef.py gestep/views/antenna.py gestep/netlist.py $(RULES)
CHAR_SOURCES := gestep/char/cli.py gestep/char/liberty.py gestep/char/measure.py gestep/char/spice.py \
  gestep/logic.py gestep/netlist.py $(LEF_SOURCES)
STUDY_SOURCES := gestep/char/standby.py gestep/rst.py gestep/char/spice.py gestep/logic.py \
  gestep/netlist.py $(RULES)
VERILOG_SOURCES := gestep/views/verilog.py gestep/libread.py gestep/logic.py gestep/netlist.py gestep/errors.py
KPEX_SOURCES := gestep/char/kpex.py gestep/char/spice.py gestep/netlist.py $(RULES)
DATASHEET_SOURCES := gestep/views/datasheet.py gestep/libread.py gestep/logic.py gestep/char/measure.py \
  gestep/char/spice.py $(LEF_SOURCES)

# A recipe that calls the kit or a tool checks them first, and one that builds a view or the block checks
# its output folder, so that each stops with one line before any earlier result is touched.
kit = @test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: no ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT), which $@ needs" >&2; exit 1; }
tools = @for tool in $(1); do command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH; $@ needs $(1)" >&2; exit 1; }; done
writable = @for dir in $(1); do mkdir -p $$dir 2>/dev/null && test -w $$dir || { echo "error: cannot write $$dir" >&2; exit 1; }; done

# A removed hint file or cell must rebuild what it made, so the hint state of each cell and the list of cells
# are kept in files under build/state that change only when they do.
$(shell mkdir -p build/state 2>/dev/null && for cell in $(CELLS); do \
  hints=cells/gestep_$$cell.hints.toml; if test -f $$hints; then state=$$(cksum < $$hints); else state=none; fi; \
  test "$$(cat build/state/hints_$$cell 2>/dev/null)" = "$$state" || echo "$$state" > build/state/hints_$$cell; done; \
  test "$$(cat build/state/cells 2>/dev/null)" = "$(CELLS)" || echo "$(CELLS)" > build/state/cells)

.PHONY: all install kpex-venv rules place cells lef lib standby verilog datasheet leakcheck between views block \
  update drc z3 lvs pex shifters leakage test pending clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

kpex-venv: $(KPEX_VENV)/installed

$(KPEX_VENV)/installed:
	@test -x $(PYTHON312) || { echo "error: no Python 3.12 at $(PYTHON312), which klayout-pex needs; set PYTHON312" >&2; exit 1; }
	$(PYTHON312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet --disable-pip-version-check klayout-pex==$(KPEX_VERSION)
	touch $@

rules: | $(VENV)/installed
	$(kit)
	$(PYTHON) -m gestep rules

views: place cells lef lib verilog datasheet

# the layout scripts are rebuilt into build/ and compared with the committed ones by signoff
place: $(SCRIPTS)

build/layout/gestep_%.py: cells/gestep_%.cdl $$(wildcard cells/gestep_$$*.hints.toml) build/state/hints_% \
  $(PLACE_SOURCES) | $(VENV)/installed
	$(call writable,build/layout)
	$(PYTHON) -m gestep place $* --cells-dir cells --check --pending signoff/pending --solver cpsat --out build/layout

cells: $(GDS)

build/gds/gestep_%.gds: build/layout/gestep_%.py $(PCELL_SOURCES) | $(VENV)/installed
	$(call writable,build/gds)
	$(PYTHON) $< $@
	@echo "wrote $@"

lef: $(LEFS)

build/lef/gestep_%.lef: build/gds/gestep_%.gds cells/gestep_%.cdl $(LEF_SOURCES) | $(VENV)/installed
	$(call writable,build/lef)
	$(PYTHON) -m gestep lef $* --cells-dir cells --gds-dir build/gds --out build/lef

# every cell's run writes the site too; this one runs only when the site alone is missing or older
build/lef/gestep_site.lef: $(LEF_SOURCES) | build/lef/gestep_$(firstword $(CELLS)).lef
	$(call writable,build/lef)
	$(PYTHON) -m gestep lef $(firstword $(CELLS)) --cells-dir cells --gds-dir build/gds --out build/lef

# Liberty: the extracted netlists, every arc and leakage state at both 3.3 V corners, then the standby
# study, which sets the standby supply, and the logic cells' Liberty there. One cell's new netlist
# characterises every cell again, because each corner's Liberty holds them all.
lib: $(LIBS) $(STANDBY_LIBS) build/reports/standby.rst

build/extracted/gestep_%.spice: build/gds/gestep_%.gds cells/gestep_%.cdl $(CONFIG) $(LIMITS)
	$(kit)
	$(call tools,signoff magic netgen)
	$(call writable,build/extracted build/signoff)
	signoff extract $(CONFIG) gestep_$*

$(LIBS): build/lib/%.lib: $(NETLISTS) $(CELLS:%=build/lef/gestep_%.lef) build/state/cells $(CHAR_SOURCES) $(LIMITS) \
  | $(VENV)/installed
	$(kit)
	$(call tools,ngspice)
	$(call writable,build/lib build/char)
	$(PYTHON) -m gestep lib $(CELLS) --cells-dir cells --corner $(notdir $(@D)) --limits $(LIMITS) \
	  --netlists build/extracted --lef-dir build/lef --work build/char --out build/lib

build/standby/gestep_standby.toml: $(NETLISTS) build/state/cells $(STUDY_SOURCES) | $(VENV)/installed
	$(kit)
	$(call tools,ngspice)
	$(call writable,build/standby build/reports)
	$(PYTHON) -m gestep standby --cells-dir cells --netlists build/extracted --work build/standby \
	  --out build/reports/standby.rst --config $@
	@touch build/reports/standby.rst

# the study writes its report before its configuration, and the recipe above touches it after
build/reports/standby.rst: build/standby/gestep_standby.toml
	@test -f $@ || { echo "error: the standby study wrote no $@; remove $< and run make lib again" >&2; exit 1; }
	@touch $@

$(STANDBY_LIBS): build/lib/%.lib: build/standby/gestep_standby.toml $(NETLISTS) $(CELLS:%=build/lef/gestep_%.lef) \
  $(CHAR_SOURCES) | $(VENV)/installed
	$(kit)
	$(call tools,ngspice)
	$(call writable,build/lib build/char)
	$(PYTHON) -m gestep lib --cells-dir cells --limits $< --corner $(notdir $(@D)) --netlists build/extracted \
	  --lef-dir build/lef --work build/char --out build/lib

# the standby study's report and configuration, compared with the committed ones
standby: $(STUDY)
	@diff -u $(STANDBY) build/standby/gestep_standby.toml || \
	  { echo "$(STANDBY) differs from the one the standby study wrote"; exit 1; }
	@diff -u doc/reports/standby.rst build/reports/standby.rst || \
	  { echo "doc/reports/standby.rst differs from the rebuilt report in build/reports"; exit 1; }

verilog: $(MODELS)

build/verilog/gestep_%.v: cells/gestep_%.cdl build/lib/typ_3p30V_25C/gestep_typ_3p30V_25C.lib $(VERILOG_SOURCES) \
  | $(VENV)/installed
	$(call writable,build/verilog)
	$(PYTHON) -m gestep verilog $* --cells-dir cells --lib build/lib/typ_3p30V_25C/gestep_typ_3p30V_25C.lib \
	  --out build/verilog

datasheet: $(DATASHEETS)

build/datasheets/gestep_%.md: cells/gestep_%.cdl build/gds/gestep_%.gds build/lef/gestep_%.lef $(LIBS) \
  $(DATASHEET_SOURCES) | $(VENV)/installed
	$(kit)
	$(call writable,build/datasheets)
	$(PYTHON) -m gestep datasheet $* --cells-dir cells --libs build/lib --gds-dir build/gds --lef-dir build/lef \
	  --out build/datasheets

# every delay and slew table of the 3.3 V Liberty between its grid points
between: $(NETLISTS) | $(VENV)/installed
	$(kit)
	$(call tools,ngspice)
	$(PYTHON) -m gestep between --libs lib --pending signoff/pending

leakcheck: $(NETLISTS) | $(VENV)/installed
	$(kit)
	$(call tools,ngspice)
	$(PYTHON) -m gestep leakcheck --libs lib
	$(PYTHON) -m gestep leakcheck --libs lib --limits $(STANDBY)

# the routed block: Yosys, an equivalence check against the RTL, OpenROAD, then the GDS with our cells; it
# reads the committed LEF, Liberty and Verilog
block: build/block/aon_ctrl.gds

build/block/aon_ctrl.gds: $(GDS) $(wildcard lef/*.lef lib/typ_3p30V_25C/*.lib verilog/*.v block/*) | $(VENV)/installed
	$(kit)
	$(call tools,yosys openroad klayout)
	$(call writable,build)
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

drc: $(GDS)
	$(kit)
	$(call tools,signoff klayout)
	$(call writable,build/signoff)
	signoff run $(CONFIG) --only drc,abutment

# the committed layout scripts; ls_wilson_1's undecided proof is a listed miss while signoff/pending holds it
z3: | $(VENV)/installed
	$(PYTHON) -m gestep solve $(CELLS) --solver z3 --check --pending signoff/pending

lvs: $(GDS)
	$(kit)
	$(call tools,signoff magic netgen)
	$(call writable,build/signoff)
	signoff run $(CONFIG) --only lvs

# every shifter a second time, with klayout-pex
pex: $(NETLISTS) $(KPEX_NETLISTS)

build/kpex/gestep_%.spice: build/gds/gestep_%.gds cells/gestep_%.cdl $(KPEX_SOURCES) | $(VENV)/installed kpex-venv
	$(kit)
	$(call writable,build/kpex)
	KPEX=$(KPEX_VENV)/bin/kpex $(PYTHON) -m gestep kpex $* --cells-dir cells --gds-dir build/gds --out build/kpex \
	  --work build/kpex/runs

# the leakage report against the kit's cells, which klayout-pex extracts, compared with the committed one
leakage: $(NETLISTS) | $(VENV)/installed kpex-venv
	$(kit)
	$(call tools,ngspice)
	KPEX=$(KPEX_VENV)/bin/kpex $(PYTHON) -m gestep leakage --out build/reports/leakage.rst
	@diff -u doc/reports/leakage.rst build/reports/leakage.rst || \
	  { echo "doc/reports/leakage.rst differs from the rebuilt report in build/reports"; exit 1; }

# the shifter report, rebuilt into build/ and compared with the committed one
shifters: $(NETLISTS) $(KPEX_NETLISTS) | $(VENV)/installed
	$(kit)
	$(call tools,ngspice)
	$(PYTHON) -m gestep shifters --pending signoff/pending --out build/reports/shifters.rst
	@diff -u doc/reports/shifters.rst build/reports/shifters.rst || \
	  { echo "doc/reports/shifters.rst differs from the rebuilt report in build/reports"; exit 1; }

# the faults' own commands call python, which must be the one with our packages
test: | $(VENV)/installed
	$(kit)
	$(call tools,signoff ngspice klayout magic netgen yosys openroad sta iverilog unshare)
	$(PYTHON) -m pytest -q -n auto
	$(PYTHON) -m gestep leakcheck --libs lib
	$(PYTHON) -m gestep leakcheck --libs lib --limits $(STANDBY)
	$(PYTHON) -m gestep between --libs lib --pending signoff/pending
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(STANDBY)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

clean:
	rm -rf build/layout build/gds build/lef build/lib build/char build/verilog build/datasheets build/signoff build/extracted \
	  build/kpex build/shifters build/reports build/block build/standby build/leakage
