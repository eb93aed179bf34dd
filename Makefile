XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := krenca_match krenca_aux krenca_follower krenca_bias
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlist test clean

all: netlist

netlist: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several runs start at once
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

clean:
	rm -rf build
