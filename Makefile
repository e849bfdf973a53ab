# ============================================================================
# Makefile                chargeramp-synth build, benches and tests
# ============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM     := xschem -q -x -r --rcfile $(XSCHEMRC)
CONFIG     := signoff/chargeramp.toml
CORNER     ?= typ_1p20V_27C

CELLS      := $(notdir $(patsubst %/,%,$(wildcard cells/*/)))
NETLISTS   := $(CELLS:%=build/cells/%.spice)
SYMBOLS    := $(foreach c,$(CELLS),cells/$(c)/$(c).sym)

.PHONY: all netlists symbols test loop sim swap signoff clean python-deps dtc-full loop-100ps phase-noise crossings
.SECONDEXPANSION:

all: netlists

# ---- netlists from the xschem cells ----------------------------------------
netlists: $(NETLISTS)

build/cells/%.spice: cells/$$*/$$*.sch | build/cells $(HOME)/.xschem
	$(XSCHEM) -n -s --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/cells -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# xschem exits 1 with no netlist where HOME has no .xschem folder
$(HOME)/.xschem build/cells:
	mkdir -p $@

# ---- symbols, written by xschem from each schematic's pins ------------------
symbols: | $(HOME)/.xschem
	for c in $(CELLS); do \
	  $(XSCHEM) --tcl 'set undo_type memory' \
	    --command "xschem load [file normalize cells/$$c/$$c.sch]; xschem make_symbol; exit" \
	    >/dev/null 2>&1 ; \
	  test -s cells/$$c/$$c.sym || { echo "no symbol for $$c"; exit 1; } ; \
	  echo "T {generated from $$c.sch by make symbols} -130 -60 0 0 0.15 0.15 {}" >> cells/$$c/$$c.sym ; \
	done

# ---- Python packages: model, plots, logic bench, register map ----------------
PY_IMPORTS  := numpy, scipy, matplotlib, pytest, cocotb, peakrdl_regblock, peakrdl_cheader, systemrdl
PY_PACKAGES := numpy scipy matplotlib pytest 'cocotb>=2.1,<2.2' peakrdl peakrdl-regblock \
               peakrdl-cheader systemrdl-compiler

python-deps:
	python3 -c 'import $(PY_IMPORTS)' 2>/dev/null || python3 -m pip install --quiet $(PY_PACKAGES)

# ---- main job: the transistor loop at one corner ------------------------------
LOOP_RUN := build/signoff/chargeramp.sim.loop/spec/loop/$(CORNER)

loop: netlists python-deps
	signoff sim $(CONFIG) loop --corner $(CORNER)
	python3 scripts/plot_lock.py $(LOOP_RUN)/command.log doc/lock_transient.png

# ---- unit tests, model tests, logic bench, then sign-off ------------------------
test: netlists python-deps
	tclsh tests/all.tcl
	python3 -m pytest -q -p no:cacheprovider model/tests
	$(MAKE) -C tb test
	$(MAKE) -C tb logic-unit
	$(MAKE) signoff

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- bring-up swap sequence, one step a core ------------------------------------
SWAP_STEPS := 0 1 2 3 4 5 7 8

swap: netlists
	$(MAKE) -k -j8 $(SWAP_STEPS:%=swap-step-%)
	grep -h "swap step\|settle_locked\|settle_cycles\|xtor_locked\|xtor_held" \
	    $(SWAP_STEPS:%=build/swap/$(CORNER)/step%/command.log)

swap-step-%:
	tclsh scripts/swap.tcl $* $(CORNER) >/dev/null

# ---- sign-off, every configuration in signoff/ --------------------------------
signoff: netlists
	for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue ;; esac ; \
	  signoff run $$c || exit 1 ; \
	done

# ---- block benches at the corner crossings, outside CI -------------------------
crossings: netlists
	tclsh scripts/crossings.tcl --jobs 8

# ---- settling run from the plan's 100 ps start, outside CI ---------------------
loop-100ps: netlists python-deps
	tclsh scripts/swap.tcl 6 $(CORNER) 100 100

# ---- phase noise by source from the blocks bench, outside CI ------------------
BLOCKS_RUN := build/signoff/chargeramp.sim.blocks/spec/blocks/$(CORNER)

phase-noise: netlists python-deps
	signoff sim $(CONFIG) blocks --corner $(CORNER)
	python3 -m model.blocks $(BLOCKS_RUN)/params.json --plot doc/phase_noise.png \
	    --run "blocks bench (signoff sim)"

# ---- full 512-code DTC table at one corner, outside CI ------------------------
DTC_FULL_RUN := build/dtc_full/$(CORNER)

dtc-full: netlists
	tclsh scripts/rundeck.tcl benches/dtc_full.sp $(CORNER) $(abspath $(DTC_FULL_RUN))
	tclsh scripts/dtc_post.tcl --measured $(DTC_FULL_RUN)/dtc_delays.txt

clean:
	rm -rf build
