CELLS   := tupref_rm tupref_core tupref_amp tupref_startup tupref_bias tupref_filter
CORNERS := tt slow fast
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM  := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON  ?= python3

.PHONY: all schematics netlists rm chain test check clean
all: schematics netlists rm

# SCHEMATICS FROM DEVICE LISTS
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch xschem/%.sym: design/%.net tools/net2sch.py
	$(PYTHON) tools/net2sch.py $< xschem/

# NETLISTS
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem -N $*.spice $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# RM FOR SIMULATION
rm: $(CORNERS:%=build/%/tupref_rm.sp)

build/%/tupref_rm.sp: tools/rm_netlist.py
	@mkdir -p build/$*
	$(PYTHON) tools/rm_netlist.py $* $@

# MAIN JOB AND TESTS
chain: all
	signoff sim signoff/tupref.toml chain --corner tt

test: all
	$(PYTHON) -m unittest discover -s tests -t . -v

check: test
	signoff run signoff/tupref.toml

clean:
	rm -rf build
