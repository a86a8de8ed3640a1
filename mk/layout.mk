LAYOUT_CELLS := dpdt spdt
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_WORK := build/layout

.PHONY: layout layout-png pex

layout: $(foreach cell,$(LAYOUT_CELLS),$(LAYOUT_WORK)/$(cell).gds)

layout-png: $(foreach cell,$(LAYOUT_CELLS),doc/img/$(cell)_layout.png)

# Magic writes its .mag files into the folder it runs in, so each cell gets its own.
$(LAYOUT_WORK)/%.gds: layout/%.tcl layout/extblock.py
	@rm -rf $(LAYOUT_WORK)/$*.magic && mkdir -p $(LAYOUT_WORK)/$*.magic
	cd $(LAYOUT_WORK)/$*.magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
		> magic.log 2>&1 < /dev/null
	@test -s $(LAYOUT_WORK)/$*.magic/$*.gds || { tail -20 $(LAYOUT_WORK)/$*.magic/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $(LAYOUT_WORK)/$*.magic/$*.gds $@

doc/img/%_layout.png: $(LAYOUT_WORK)/%.gds layout/png.py
	$(PYTHON) layout/png.py $< $@

# LINE NETLISTS
# The line simulates each drawn cell from Magic's capacitance-only extraction with its
# fingers merged (borlag.pex), because one device per finger made the sparams bench nine
# times slower. Emptying the cell's pex entry makes signoff extract hand back Magic's own
# netlist, which tests/test_pex_line.py holds the merged line to.
pex: $(foreach cell,$(LAYOUT_CELLS),build/pex/$(cell).spice)

build/pex/%.spice: $(LAYOUT_WORK)/%.gds spice/%.spice borlag/pex.py
	$(SIGNOFF) extract $(CONFIG) $* -D $*_pex= --to build/pex/magic --out build/pex/magic.$*
	$(PYTHON) -m borlag.pex build/pex/magic/$*.spice $@
