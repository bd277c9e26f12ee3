# Test machinery, included by the Makefile: damaged copies of every cell
# (python3 -m tests.damage) and planted bugs applied to a copy of the product
# (python3 -m tests.planted). Nothing here is a switch in afpg/.

DAMAGE_SRC := $(wildcard tests/damage/*.py) $(wildcard afpg/signoff/*.py) afpg/extract.py $(CHARZ)

# The fixed list of damages on every cell (tests/damage/__main__.py, plan()).
$(B)/%/damage.ok: $(B)/%/drc.ok $(B)/%/lvs.ok $(B)/%/lefcheck.ok $(B)/%/arc_typ_1p20V_25C.ok \
                  $(B)/%/func_typ_1p20V_25C.ok $(DAMAGE_SRC)
	$(PY) -m tests.damage $* && touch $@
damage: $(foreach c,$(CELLS),$(B)/$(c)/damage.ok)
.PHONY: damage

# The abutment check on its boundary: the cell built by a copy of afpg/ with
# tests/patches/no_psd_reach.patch must violate pSD.b beside the kit cells.
$(B)/%/abutment_red.ok: $(LAYOUT) afpg/signoff/abutment.py afpg/signoff/drc.py tests/planted.py \
                        tests/patches/no_psd_reach.patch
	$(PY) -m tests.planted no_psd_reach $* && touch $@
