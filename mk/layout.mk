# drawn leaves of the sense amplifier, from their netlists
PYTHON_EXE ?= python3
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

# datasheet figures of the drawn leaves (signoff's DRC stays the judge)
.PHONY: layout-rules test-layout
layout-rules: $(LAYOUTS)
	@for cell in $(DRAWN); do \
		echo "$$cell"; \
		tclsh scripts/layout_rules.tcl build/layout/$$cell.gds || exit 1; \
	done

test-layout:
	tclsh tests/layout_rules.test

doc/plots/sense_amp_layout.png: $(LAYOUTS) doc/plots/sense_amp_layout.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plots/sense_amp_layout.py -rd out=$@
	@test -s $@ || { echo "KLayout wrote no $@"; exit 1; }
