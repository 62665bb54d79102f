PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK  := ihp-sg13g2
PYTHON     ?= python3
XSCHEM_RC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# xschem keeps a folder under HOME; CI may run with an empty one
XHOME      := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

CELLS      := himara_th himara_ladder himara_trimdac himara_vlb himara_front himara_slice himara_phases
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
SYMBOLS    := $(wildcard xschem/*.sym)

.PHONY: all netlists staircase check unit signoff crossings clean
all: netlists rtl

include mk/rtl.mk

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SYMBOLS) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(XHOME)/.xschem
	cd xschem && HOME=$(XHOME) xschem --rcfile $(XSCHEM_RC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/xschem -N $*.spice $*.sch
	@test -s $@ && ! grep -qi 'not found\|error\|missing' $@ || \
	  { echo "xschem failed on $< (a symbol missing? plain capacitors are devices/capa.sym)"; \
	    grep -i 'not found\|error\|missing' $@; rm -f $@; exit 1; }

# the whole converter at the typical corner: trim, then the staircase; prints its codes
staircase: netlists rtl
	signoff sim signoff/himara.toml staircase --corner tt --at fclk=400e6

# the unit tests of the project's measurement code, then the sign-off of each configuration
check: netlists rtl unit signoff

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlists rtl
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSINGS := ff_low_supply ss_fast_passives ff_slow_passives
crossings: netlists rtl
	@status=0; for c in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml trim th headroom slice --corner $$c --samples 0 \
	    --out build/crossings/$$c || status=1; done; exit $$status

clean:
	rm -rf build
