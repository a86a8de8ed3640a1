# Only the cells whose script is there yet are built.
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/dpdt.tcl layout/spdt.tcl))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_WORK := build/layout

.PHONY: layout layout-png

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
