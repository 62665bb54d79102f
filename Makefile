PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK  := ihp-sg13g2
PYTHON     ?= python3
XSCHEM_RC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem keeps a folder under HOME; CI may run with an empty one
XHOME      := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

CELLS      := himara_th himara_ladder himara_trimdac himara_vlb himara_preamp himara_front himara_slice himara_phases
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
SYMBOLS    := $(wildcard xschem/*.sym)

.PHONY: all netlists layout staircase check unit signoff crossings clean
all: netlists rtl layout routed

include mk/rtl.mk
include mk/flow.mk

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SYMBOLS) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(XHOME)/.xschem
	cd xschem && HOME=$(XHOME) xschem --rcfile $(XSCHEM_RC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/xschem -N $*.spice $*.sch
	@test -s $@ && ! grep -qi 'not found\|error\|missing' $@ || \
	  { echo "xschem failed on $< (a symbol missing? plain capacitors are devices/capa.sym)"; \
	    grep -i 'not found\|error\|missing' $@; rm -f $@; exit 1; }

# the slice without its estimated wire loads (lvs_ignore), as LVS compares it with the drawn slice
build/xschem/lvs/%.spice: xschem/%.sch $(SYMBOLS) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem/lvs $(XHOME)/.xschem
	cd xschem && HOME=$(XHOME) xschem --rcfile $(XSCHEM_RC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' -o ../build/xschem/lvs -N $*.spice $*.sch
	@test -s $@ && ! grep -qi 'not found\|error\|missing' $@ || { rm -f $@; exit 1; }

# the drawn slice; Magic runs in an emptied folder, so that no saved cell is read back
layout: build/layout/himara_slice.gds build/xschem/lvs/himara_slice.spice build/layout/himara_slice.spice

# its extraction with each device's fingers merged, which the models configuration simulates
build/layout/himara_slice.spice: build/layout/himara_slice.gds build/xschem/lvs/himara_slice.spice layout/merge_fingers.py
	signoff extract signoff/slice.toml himara_slice
	$(PYTHON) layout/merge_fingers.py build/extracted/himara_slice.spice $@

build/layout/himara_slice.gds: layout/himara_slice.tcl
	rm -rf build/layout && mkdir -p build/layout $(XHOME)
	cd build/layout && HOME=$(XHOME) magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/himara_slice.tcl </dev/null
	@test -s $@ || { echo "the layout script did not write $@"; exit 1; }

# the whole converter at the typical corner: trim, then the staircase; prints its codes
staircase: netlists rtl
	signoff sim signoff/himara.toml staircase --corner tt --at fclk=400e6

# the unit tests of the project's measurement code, then the sign-off of each configuration
check: netlists rtl unit signoff

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlists rtl layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ff_low_supply ss_fast_passives ff_slow_passives
crossings: netlists rtl
	@status=0; for c in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml trim startup th headroom slice --corner $$c --samples 0 \
	    --out build/crossings/$$c || status=1; done; exit $$status

clean:
	rm -rf build
