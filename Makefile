PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CORNER ?= typ
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all netlist sim lane eye crossed test signoff check clean

all: netlist

$(VENV)/bin/python: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# Each cell is netlisted alone as a subcircuit. xschem needs its own HOME folder,
# and runs started together need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/xschem $<
	@test -s $@

sim: netlist $(VENV)/bin/python
	bench/sim.sh $(DECK) $(CORNER)

lane: netlist $(VENV)/bin/python
	signoff sim signoff/klorx.toml lane --corner $(CORNER)

# The lane's eye at typical, from the run that `make lane` leaves
eye: $(VENV)/bin/python
	python3 -m klorx.plot_lane build/signoff/klorx.sim.lane/spec/lane/typ doc/img/lane_eye_typ.png

# Block decks at the crossed corners of bench/crossed_corners.toml, outside CI
CROSSED_DECKS := bench/fe_bias.sp bench/fe_rl.sp bench/fe_term_trim.sp bench/fe_ctle_ac.sp \
	bench/fe_ctle_slowcold.sp bench/fe_limiter.sp bench/slc_thr.sp bench/slc_tran.sp bench/slc_t2g.sp \
	bench/pd_tran.sp bench/cp_dc.sp bench/ps_range.sp bench/clk_tree.sp bench/dmx_tran.sp \
	bench/c2c_tran.sp bench/cdm_tran.sp
crossed: netlist $(VENV)/bin/python
	rm -f build/crossed/summary.txt
	bench/crossed.sh $(CROSSED_DECKS)

test: netlist $(VENV)/bin/python
	python3 -m pytest -q tests

# Every configuration in signoff/ runs whole; the included limits file is not one.
# One job a core: each bench runs its own block decks, and two jobs a core doubled every CPU figure.
JOBS ?= $(shell nproc)
signoff: netlist $(VENV)/bin/python
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

# The tests run beside the sign-off, which starts with its longest runs; either one failing fails check.
check: netlist $(VENV)/bin/python
	$(MAKE) -j 2 test signoff

clean:
	rm -rf build
