# drawn leaves of the sense amplifier, from their netlists
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := colmux sa_latch trim_dac cdu
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))

.PHONY: layout
layout: $(LAYOUTS)

# Magic leaves its generated device cells in a scratch folder of each cell, so cells can build at once
build/layout/%.gds: build/netlist/%.spice scripts/layout.tcl scripts/layout_marks.py
	@mkdir -p $(@D)
	@rm -f $@
	( cd $(@D) && LAYOUT_CELLS=$* NETLIST_DIR=../netlist LAYOUT_DIR=. SCRATCH_DIR=scratch_$* \
		magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/layout.tcl > $*.log 2>&1 ) \
		|| { grep '^layout:' $(@D)/$*.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no layout for $*"; exit 1; }
	$(PYTHON_EXE) scripts/layout_marks.py $@ build/layout/$*.marks
