SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/mautik.toml

TB ?= wake
CORNER ?= tt
VIEW ?= sch

# Every bench that the configuration names.
BENCHES := $(shell awk '/^\[\[bench\]\]/ {bench = 1; next} bench && /^name *=/ {gsub(/[" ]/, ""); sub(/name=/, ""); print; bench = 0}' $(CONFIG))
CORNERS := tt ss ff
VIEWS := sch rcx model

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlist rtl sim trim crossings test tcltest signoff clean help layout pex

all: netlist rtl

help:
	@echo "make netlist | rtl | sim TB=<bench> CORNER=<corner> VIEW=<view> | trim | crossings | test"
	@echo "benches: $(BENCHES)"
	@echo "corners: $(CORNERS)    views: $(VIEWS)"

# NETLISTS
# xschem needs a .xschem folder in HOME, and one undo buffer in memory when runs overlap.
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*" >&2; rm -f $@; exit 1; }

# LAYOUT
# layout/CELL.tcl draws CELL in Magic and writes build/layout/CELL.gds; a PNG of it goes to doc/.
CELL ?= cro
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/$(CELL).gds

build/layout/%.gds: layout/%.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }
	$(PYTHON_EXE) layout/render.py $@ doc/$*_layout.png

# The drawn core's schematic is cro.spice without the wire estimate that its layout replaces.
build/netlist/cro_drawn.spice: spice/cro.spice
	@mkdir -p $(@D)
	grep -v '^cw[0-9]* ' $< > $@
	@grep -q '^\.subckt cro ' $@ || { echo "no cro subcircuit in $@" >&2; rm -f $@; exit 1; }

# Capacitance only, on the configuration's own extraction; the plot shows each ring node's share.
pex: layout netlist build/netlist/cro_drawn.spice
	signoff extract signoff/$(CELL).toml $(CELL)
	$(PYTHON_EXE) layout/node_caps.py build/extracted/$(CELL).spice doc/$(CELL)_node_caps.png

# LOGIC
# The kit's functional cell models have no delays, so the sampler samples ideally in d_cosim.
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVERILOG := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -Irtl
KIT_MODELS := $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v

rtl: build/rtl/mautik_tb.vvp

build/rtl/mautik_tb.vvp: $(RTL) tests/rtl/mautik_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -o $@ -s mautik_tb $(RTL) tests/rtl/mautik_tb.sv $(KIT_MODELS)

# vvp exits with 0 whatever the testbench found, so its figures decide.
.PHONY: rtl-test
rtl-test: build/rtl/mautik_tb.vvp
	vvp -n $< | tee build/rtl/mautik_tb.log
	@grep -qx 'failures = 0' build/rtl/mautik_tb.log && grep -qx 'unknown_outputs = 0' build/rtl/mautik_tb.log \
	  || { echo "rtl-test: the testbench reported failures or unknown outputs" >&2; exit 1; }

# LOGIC NETLIST
# The whole-circuit benches run the logic's netlist on kit cells, so its VCD annotates every
# pin for the power share from Liberty.
LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

rtl: build/rtl/mautik_synth.v build/rtl/mautik_gates.vvp

build/rtl/mautik_synth.v: $(RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/synth.log -p "read_liberty -lib $(LIBERTY_TT); \
	  read_slang --keep-hierarchy --ignore-initial $(RTL) --top mautik_cosim; synth -top mautik_cosim; \
	  dfflibmap -liberty $(LIBERTY_TT); abc -liberty $(LIBERTY_TT); opt_clean; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  rename mautik_cosim mautik_gates; write_verilog -noattr $@"

build/rtl/mautik_gates.vvp: build/rtl/mautik_synth.v sim/mautik_gates_cosim.sv
	$(IVERILOG) -o $@ -s mautik_cosim sim/mautik_gates_cosim.sv build/rtl/mautik_synth.v $(KIT_MODELS)

# BENCHES
sim: netlist rtl
	@case " $(BENCHES) " in *" $(TB) "*) ;; *) echo "unknown TB '$(TB)'; valid: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown CORNER '$(CORNER)'; valid: $(CORNERS)" >&2; exit 2;; esac
	@case " $(VIEWS) " in *" $(VIEW) "*) ;; *) echo "unknown VIEW '$(VIEW)'; valid: $(VIEWS)" >&2; exit 2;; esac
	@case "$(VIEW)" in \
	  sch) ;; \
	  rcx) echo "VIEW=rcx: the core is drawn (make layout, make pex), but the whole circuit does not run on it yet, because the extracted ring does not lock at its trim code" >&2; exit 2;; \
	  model) echo "VIEW=model: the real-number model is not built yet" >&2; exit 2;; \
	esac
	signoff sim $(CONFIG) $(TB) --corner $(CORNER)

trim: netlist
	tclsh scripts/trim_table.tcl

# CROSSINGS
# Each block's shortest bench at the crossed corners, run once outside CI. A bench that misses a row does not
# stop the others, but the target fails at the end.
CROSSED_CORNERS := ss_cold_low,ff_hot_low,tt_cold_high,ss_passive_low,ff_passive_high
CROSSED_BENCHES := bias core vtc_sat half_delay logic_boundary
crossings: netlist rtl
	@status=0; for bench in $(CROSSED_BENCHES); do \
	  signoff sim signoff/crossings.toml $$bench --corner $(CROSSED_CORNERS) --samples 0 -j 5 \
	    --out build/signoff/crossings_$$bench || status=1; \
	done; exit $$status

# TESTS
tcltest:
	tclsh tests/all.tcl

test: netlist rtl tcltest rtl-test build/layout/cro.gds build/netlist/cro_drawn.spice
	signoff run $(CONFIG)
	signoff run signoff/cro.toml

clean:
	rm -rf build
