CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
CONFIG := signoff/cuspa.toml
BENCH ?= loop
CORNER ?= tt
IPH ?= 500n
SAMPLES ?=
PYTHON ?= python3

.PHONY: all netlists rtl layout pictures curves test bench convert flow signoff headroom macro-contents machine-figure clean

all: netlists $(if $(wildcard rtl/cuspa_ctrl.sv),rtl) layout

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and undo in memory when several start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# each drawn cell is one magic script, run in build/layout, which writes CELL.gds there
layout: $(LAYOUTS)

$(LAYOUTS): layout/common/shapes.tcl

# the channel macro reads its leaf cells' GDS
build/layout/cuspa_channel.gds: $(filter-out build/layout/cuspa_channel.gds,$(LAYOUTS))

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "magic wrote no layout for $*"; exit 1; }

# layout pictures for the documents, from the built cells
pictures: layout
	$(PYTHON_EXE) tools/layout_png.py $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

# the datasheet's curves, from the model bench's runs of the last signoff run of signoff/cuspa.toml
curves:
	$(PYTHON) tools/datasheet_plots.py build/signoff/cuspa/spec/model

rtl: build/rtl/cuspa_ctrl.vvp build/rtl/cuspa_ctrl_fast.vvp

build/rtl/cuspa_ctrl.vvp: rtl/cuspa_ctrl.sv benches/lib/cuspa_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# settled-start benches skip the 256 reset slots, since their bias starts from its operating point
build/rtl/cuspa_ctrl_fast.vvp: rtl/cuspa_ctrl.sv benches/lib/cuspa_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Pcuspa_ctrl_cosim.RESET_SLOTS=8 -o $@ $^

test: $(if $(wildcard rtl/cuspa_ctrl.sv),rtl)
	$(PYTHON) -m pytest -q tests

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

convert: all
	signoff sim $(CONFIG) loop --corner tt --at iph=$(IPH)

# device margins at ss_cold and 1.6 V, written into the documentation
headroom: netlists
	$(PYTHON) tools/headroom.py build/headroom

# the controller through the stock OpenROAD flow, as the flow bench runs it
flow:
	$(PYTHON) benches/flow.py build/flow

# every configuration, as CI runs them
signoff: all
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; done; exit $$status

# the macro's extraction against its leaves' own: every device, and the wiring of the nets between leaves
macro-contents: netlists layout
	signoff extract signoff/cuspa_channel.toml cuspa_channel
	signoff extract signoff/cuspa.toml integrator idac bias delay_chain phase_det
	$(PYTHON) tools/macro_contents.py

# user CPU of a fixed deck of kit devices, recorded beside every timing
machine-figure:
	$(PYTHON) tools/machine_figure.py build/machine

clean:
	rm -rf build
