# AssembledFourPhaseGates: one rule per stage, outputs in build/<cell>/.
# `make signoff` builds and signs off the library; `make test` runs the tests
# (which call the same rules, so a gate is defined once, here).
PY      ?= python3
# Expanded once: a recursive variable would run Python at every reference.
ifndef CELLS
CELLS   := $(shell $(PY) -c "from afpg.spec import LIBRARY; print(' '.join(s.name for s in LIBRARY))")
endif
CORNERS := typ_1p20V_25C slow_1p08V_125C
B       := build
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3

CORE     := afpg/spec.py afpg/topology.py afpg/tech.py
LAYOUT   := $(CORE) $(wildcard afpg/layout/*.py) afpg/magic_tcl.py
CHARZ    := $(CORE) $(wildcard afpg/charz/*.py)
AUDIT    := $(CORE) $(wildcard afpg/audit/*.py) afpg/charz/libread.py afpg/charz/netlist.py
# what the reports' own audit reads besides the reports' inputs
REPORT_AUDIT := $(wildcard afpg/report_audit/*.py) afpg/audit/deck.py afpg/lef.py afpg/cdl.py

.PHONY: all signoff test release report clean kit block
all: signoff

kit:
	@$(PY) -c "import sys; from afpg.tech import kit_missing; m = kit_missing(); print(m or 'kit: ok'); sys.exit(1 if m else 0)"

# A type-1 cell takes the characterization of its type-3 twin (afpg.charz.twin)
twin = $(filter-out $(1),$(filter $(subst t1_,t3_,$(1)),$(CELLS)))

# ---- per-cell rules ---------------------------------------------------------
define CELL_RULES
$(B)/$(1)/$(1).cdl: $(CORE) afpg/cdl.py
	$(PY) -m afpg.cdl $(1)
$(B)/$(1)/$(1).gds: $(LAYOUT)
	$(PY) -m afpg.layout $(1)
$(B)/$(1)/$(1).lef: $(LAYOUT) afpg/lef.py
	$(PY) -m afpg.lef $(1)
$(B)/$(1)/ext/$(1).pex.spice: $(B)/$(1)/$(1).gds afpg/extract.py afpg/extract_check.py
	$(PY) -m afpg.extract $(1)
$(B)/$(1)/drc.ok: $(B)/$(1)/$(1).gds afpg/signoff/drc.py afpg/signoff/drawn.py
	$(PY) -m afpg.signoff.drc $(1) && touch $$@
$(B)/$(1)/abutment.ok: $(B)/$(1)/$(1).gds afpg/signoff/abutment.py afpg/signoff/drc.py afpg/signoff/drawn.py \
                       $(foreach t,$(call twin,$(1)),$(B)/$(t)/abutment.ok $(B)/$(t)/$(t).gds)
	$(PY) -m afpg.signoff.abutment $(1) && touch $$@
$(B)/$(1)/ext/$(1).lvs.spice: $(B)/$(1)/ext/$(1).pex.spice
$(B)/$(1)/lvs.ok: $(B)/$(1)/$(1).gds $(B)/$(1)/$(1).cdl $(B)/$(1)/ext/$(1).lvs.spice afpg/signoff/lvs.py \
                  afpg/verilog.py afpg/charz/netlist.py
	$(PY) -m afpg.signoff.lvs $(1) && touch $$@
$(B)/$(1)/xor.ok: $(B)/$(1)/$(1).gds afpg/signoff/xor.py
	$(PY) -m afpg.signoff.xor $(1) && touch $$@
$(B)/$(1)/lefcheck.ok: $(B)/$(1)/$(1).gds $(B)/$(1)/$(1).lef afpg/signoff/lefcheck.py afpg/signoff/drawn.py
	$(PY) -m afpg.signoff.lefcheck $(1) && touch $$@
$(B)/$(1)/pinaccess.ok: $(B)/$(1)/$(1).lef afpg/signoff/pinaccess.py
	$(PY) -m afpg.signoff.pinaccess $(1) && touch $$@
$(B)/$(1)/func_%.ok: $(B)/$(1)/ext/$(1).pex.spice $(B)/$(1)/$(1).v $(CHARZ)
	$(PY) -m afpg.charz.functional $(1) --corner $$* && touch $$@
$(B)/$(1)/$(1)__%.lib: $(B)/$(1)/ext/$(1).pex.spice $(B)/$(1)/$(1).lef $(CHARZ) afpg/liberty.py \
                       $(foreach t,$(call twin,$(1)),$(B)/$(t)/$(t)__%.lib $(B)/$(t)/ext/$(t).pex.spice)
	$(PY) -m afpg.liberty $(1) --corner $$*
$(B)/$(1)/$(1).v: $(B)/$(1)/$(1)__typ_1p20V_25C.lib afpg/verilog.py
	$(PY) -m afpg.verilog $(1)
$(B)/$(1)/arc_%.ok: $(B)/$(1)/$(1)__%.lib
	$(PY) -m afpg.charz.arccheck $(1) --corner $$* && touch $$@
$(B)/$(1)/audit_%.ok: $(B)/$(1)/$(1)__%.lib $(B)/$(1)/ext/$(1).pex.spice $(AUDIT)
	$(PY) -m afpg.audit.check $(1) --corner $$* && touch $$@
$(1): $(B)/$(1)/drc.ok $(B)/$(1)/abutment.ok $(B)/$(1)/lvs.ok $(B)/$(1)/xor.ok $(B)/$(1)/lefcheck.ok $(B)/$(1)/pinaccess.ok \
      $(foreach k,$(CORNERS),$(B)/$(1)/func_$(k).ok $(B)/$(1)/arc_$(k).ok $(B)/$(1)/audit_$(k).ok)
.PHONY: $(1)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

# ---- library-wide: abutment of every cell with every other, report ----------
$(B)/abutment/library.ok: $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds) afpg/signoff/abutment.py afpg/signoff/drc.py \
                          afpg/signoff/drawn.py
	$(PY) -m afpg.signoff.abutment --library && touch $@

# The paper's Fig. 8 vector through the NAND3s of both families (afpg.charz.sharing)
SHARING := afpg_nand3_c4t1_1 afpg_nand3_c4t3_1 afpg_nand3_v2t1_1 afpg_nand3_v2t3_1
CONVENTIONAL := $(filter %_c4t3_1 %_c4t1_1,$(CELLS))
$(B)/sharing/%.json: $(foreach c,$(SHARING),$(B)/$(c)/ext/$(c).pex.spice) $(CHARZ)
	$(PY) -m afpg.charz.sharing --corner $*

# reports/*.md are committed: each must equal a fresh copy made in memory
# (--check names the first line that differs) and state its sources
# (afpg.report_audit, run by both modes); make report refreshes them.
CONVENTIONAL_IN := $(foreach k,$(CORNERS),$(B)/sharing/$(k).json $(foreach c,$(CONVENTIONAL),$(B)/$(c)/$(c)__$(k).lib))
$(B)/report/cells.md: $(LAYOUT) afpg/report.py $(REPORT_AUDIT)
	$(PY) -m afpg.report --out $@
$(B)/report/conventional.md: afpg/conventional_report.py afpg/report.py $(REPORT_AUDIT) $(CONVENTIONAL_IN)
	$(PY) -m afpg.conventional_report --out $@
$(B)/report.ok: reports/cells.md reports/conventional.md $(LAYOUT) afpg/report.py afpg/conventional_report.py \
                $(REPORT_AUDIT) $(CONVENTIONAL_IN)
	$(PY) -m afpg.report --check reports/cells.md
	$(PY) -m afpg.conventional_report --check reports/conventional.md
	mkdir -p $(@D) && touch $@
report: $(B)/report/cells.md $(B)/report/conventional.md
	mkdir -p reports && cp $^ reports/

# ---- release tree, block, damage ---------------------------------------------
# A fresh release tree from this build (GDS too), checked against the committed lib/.
VIEWS := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(B)/$(c)/$(c)__$(k).lib) $(B)/$(c)/$(c).v \
           $(B)/$(c)/$(c).lef $(B)/$(c)/$(c).cdl $(B)/$(c)/$(c).gds)
# Each file of both trees is named: one removed from lib/ stops Make naming it,
# one changed after the release re-runs the check, one removed from the fresh
# tree writes the tree again (one grouped recipe).
RELEASE_FILES := lef/afpg_stdcell.lef cdl/afpg_stdcell.cdl verilog/afpg_stdcell.v \
                 $(foreach k,$(CORNERS),lib/afpg_stdcell_$(k).lib)
FRESH := $(addprefix $(B)/release/,$(RELEASE_FILES) gds/afpg_stdcell.gds)
$(B)/release/release.stamp $(FRESH) &: $(VIEWS) afpg/release.py
	$(PY) -m afpg.release --out $(B)/release && touch $(B)/release/release.stamp
# Both trees are also held to the cells' views, to each cell's arc check (its
# record of the simulated arc) and to its audit (the timing tables and pin
# capacitances simulated apart from afpg/charz): a fault in afpg/release.py
# agrees with itself, and one in afpg/liberty.py with the cells' views.
RECORD_OKS := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(B)/$(c)/arc_$(k).ok $(B)/$(c)/audit_$(k).ok))
$(B)/release.ok: $(FRESH) $(addprefix lib/,$(RELEASE_FILES)) $(RECORD_OKS) afpg/signoff/release_check.py \
                 afpg/charz/libcompare.py afpg/charz/libread.py afpg/charz/arccheck.py afpg/audit/check.py \
                 afpg/signoff/verilog_timing.py
	$(PY) -m afpg.signoff.release_check --committed lib --fresh $(B)/release --build $(B) && touch $@

# The block through OpenROAD-flow-scripts from the fresh release tree, signed off.
$(B)/block/block.ok: $(B)/release/release.stamp $(wildcard afpg/block/*.py afpg/block/*.tcl tests/cases/block/*) \
                     afpg/phasecheck.py afpg/netlist_v.py afpg/charz/libread.py afpg/signoff/drc.py \
                     afpg/signoff/drawn.py afpg/signoff/lvs.py
	$(PY) -m afpg.block && touch $@
block: $(B)/block/block.ok

# Refresh the committed release tree (a deliberate act: review the diff).
release: $(VIEWS)
	$(PY) -m afpg.release --out lib

# Test machinery (damaged copies, planted bugs) lives under tests/.
include tests/damage.mk

signoff: kit $(CELLS) $(B)/abutment/library.ok $(B)/report.ok $(B)/release.ok block damage

# The tests in level order, then the cases the issues name (tests/issue_cases.py)
test:
	$(PY) -m pytest -x -q --durations=25 tests
	$(PY) -m tests.issue_cases

clean:
	rm -rf $(B)
