# LUCEM build, benches and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lucem_bit lucem_mux2 lucem_latch lucem_inv lucem_inv_x4 lucem_nand2 lucem_nand3 lucem_nor2
SEQUENCES := smoke pattern_checkerboard pattern_inverse standby power
CONFIG := signoff/lucem.toml
CONFIGS := lucem lucem_column
CORNER ?= tt

NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := $(SEQUENCES:%=build/benches/%.sequence)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PYTHON_EXE ?= python3

.PHONY: all netlists stimuli layout rules image test signoff check sim crossings lengths clean

all: netlists stimuli layout

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together need an in-memory undo
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

stimuli: $(STIMULI)

build/benches/%.sequence: benches/%.tcl benches/sequence.tcl
	@mkdir -p $(@D)
	tclsh $< build/benches/$*

build/benches/pattern_%.sequence: benches/pattern.tcl benches/sequence.tcl
	@mkdir -p $(@D)
	tclsh $< build/benches/pattern_$* $*

# the bit column, drawn by Magic from the script
layout: build/layout/lucem_column.gds

build/layout/lucem_column.gds: layout/lucem_column.tcl
	@mkdir -p $(@D)
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/magic.log 2>&1 < /dev/null
	@test -s $@ || { cat $(@D)/magic.log; echo "magic wrote no $@"; exit 1; }

# our own latch-up and wide-metal rules on the drawn column
rules: layout
	klayout -b -r layout/rules.drc -rd input=build/layout/lucem_column.gds \
	  -rd report=build/layout/rules.lyrdb -rd top=lucem_column

# the column picture for the README
image: layout
	$(PYTHON_EXE) layout/image.py build/layout/lucem_column.gds $(LAYERS) doc/lucem_column.png

test:
	tclsh tests/run.tcl

signoff: all
	signoff run $(CONFIG)

# the README's test command: unit tests, then both sign-offs side by side, then what stays open
check: all
	tclsh tests/run.tcl
	$(MAKE) rules
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml > build/$$config.signoff.log 2>&1 & done; wait
	@for config in $(CONFIGS); do echo "SIGNOFF RUN signoff/$$config.toml"; cat build/$$config.signoff.log; done
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "$$config: $$(tail -n 1 build/$$config.signoff.log)"; done
	@for config in $(CONFIGS); do tail -n 1 build/$$config.signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; done

# one bench at one corner while designing: make sim BENCH=smoke CORNER=tt
# (the tail bench: make sim CONFIG=signoff/lucem_column.toml BENCH=tail CORNER=slow)
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# outside CI: each block's shortest bench at the range crossings, and device
# currents over length
crossings: all
	tclsh benches/crossings.tcl build/crossings

lengths:
	PDK_ROOT=$(PDK_ROOT) tclsh benches/lengths.tcl build/lengths

clean:
	rm -rf build
