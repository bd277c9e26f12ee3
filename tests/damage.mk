# Test machinery, included by the Makefile: damaged copies of every cell
# (python3 -m tests.damage) and planted bugs applied to a copy of the product
# (python3 -m tests.planted). Nothing here is a switch in afpg/.

DAMAGE_SRC := $(wildcard tests/damage/*.py) $(wildcard afpg/signoff/*.py) afpg/extract.py afpg/extract_check.py $(CHARZ)

# The fixed list of damages on every cell (tests/damage/plan.py). A type-1
# cell shown to be its type-3 twin renamed takes the twin's DRC, LVS and LEF
# verdicts (tests/damage/twin.py): the twin runs first.
define DAMAGE_RULES
$(B)/$(1)/damage.ok: $(B)/$(1)/drc.ok $(B)/$(1)/lvs.ok $(B)/$(1)/lefcheck.ok $(B)/$(1)/arc_typ_1p20V_25C.ok \
                     $(B)/$(1)/func_typ_1p20V_25C.ok $(DAMAGE_SRC) $(foreach t,$(call twin,$(1)),$(B)/$(t)/damage.ok)
	$(PY) -m tests.damage $(1) && touch $$@
endef
$(foreach c,$(CELLS),$(eval $(call DAMAGE_RULES,$(c))))
damage: $(foreach c,$(CELLS),$(B)/$(c)/damage.ok)
.PHONY: damage

# The abutment check on its boundary: the cell built by a copy of afpg/ with
# tests/patches/no_psd_reach.patch must violate pSD.b beside the kit cells.
$(B)/%/abutment_red.ok: $(LAYOUT) afpg/signoff/abutment.py afpg/signoff/drc.py afpg/signoff/drawn.py \
                        tests/planted.py \
                        tests/patches/no_psd_reach.patch
	$(PY) -m tests.planted no_psd_reach $* && touch $@
