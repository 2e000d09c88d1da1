# ==============================================================================
# Makefile                   kaitune set-up, build, tests and sign-off
# ==============================================================================

PYTHON       ?= python3
VENV         := .venv
PY           := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS     := vco cp lpf divider pfd pll
DRAWN     := vco cp lpf divider pfd
ROW_CELLS := divider pfd
NETLISTS  := $(CELLS:%=netlist/%.spice)
LAYOUTS   := $(DRAWN:%=build/gds/%.gds)

.PHONY: run test venv netlists layouts views layout-checks signoff crossings lock loopstep lock-window clean

# ------------------------------------------------------------------------------
# Main targets
# ------------------------------------------------------------------------------

run: venv
	$(PY) -m kaitune size
	$(MAKE) netlists layouts
	$(PY) -m kaitune run

test: venv
	$(PY) -m pytest tests

signoff: netlists layouts
	signoff run signoff/pll.toml

# Outside CI: the shortest bench of every laid-out cell at the crossings of the range, on the
# extracted cells, from a scratch configuration under build/ (kaitune/crossings.py). The
# table is build/signoff/crossings/spec/table.md; a miss ends the run with SIGNOFF FAIL.
crossings: netlists layouts | venv
	$(PY) -m kaitune.crossings build/crossings
	signoff run build/crossings/pll.toml --only spec -v

# Outside CI: the whole sign-off with the loop benches (signoff/loops_all.toml), the lock
# bench on the schematic top with the extracted blocks (kaitune/lock.py). One corner of it
# takes longer than the whole CI run.
lock: netlists layouts | venv
	signoff run signoff/pll.toml -D loops=all -v

# Outside CI: the locked loop's answer to a reference phase step at tt and slow_hot, about
# 2.5 hours of one core each (kaitune/loopstep.py); python3 -m kaitune.proof --write reads it
loopstep: netlists layouts | venv
	signoff extract signoff/pll.toml vco cp lpf divider pfd --out build/loopstep/log --to build/loopstep/net
	pids=""; for corner in tt slow_hot; do \
	  $(PY) -m kaitune.loopstep $$corner --out build/loopstep/$$corner --blocks build/loopstep/net & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status

# Outside CI: the lock detector's window at every corner and crossing and at the low-supply
# points of the lock rows, from a ramp of the phase error on the extracted pfd driving the
# extracted cp (kaitune/pfd_lock.py --window), one run a process; a failed run fails the target.
WINDOW_POINTS := tt slow_hot fast_cold fast_hot \
  slow_cold fast_hot_low ss_bcs_cold_low ss_bcs_cold_high ss_bcs_hot_low ss_bcs_hot_high \
  ff_wcs_cold_low ff_wcs_cold_high ff_wcs_hot_low ff_wcs_hot_high \
  tt@1.08,-40 tt@1.08,25 slow_hot@1.08,-40 slow_hot@1.08,25 \
  fast_cold@1.08,-40 fast_cold@1.08,25 fast_hot@1.08,-40 fast_hot@1.08,25

lock-window: netlists layouts | venv
	signoff extract signoff/pll.toml pfd cp --out build/lock_window/log --to build/lock_window/net
	pids=""; for point in $(WINDOW_POINTS); do \
	  $(PY) -m kaitune.pfd_lock --window build/lock_window/net/pfd.spice build/lock_window/net/cp.spice \
	    "$$point" > "build/lock_window/$$point.txt" & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for point in $(WINDOW_POINTS); do cat "build/lock_window/$$point.txt"; done; exit $$status

# ------------------------------------------------------------------------------
# Virtual environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt requirements-lock.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt -c requirements-lock.txt
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

netlist/%.spice: kaitune/cells/%.py kaitune/records/%.toml kaitune/cells/__init__.py kaitune/cells/devices.py | venv
	$(PY) -m kaitune build $*

# Cells of the kit's standard cells, the PFD's lock detector mapped by yosys
netlist/divider.spice: kaitune/cells/stdcells.py
netlist/pfd.spice: kaitune/logic/lockdet.v kaitune/cells/synth.py kaitune/cells/stdcells.py

# The top holds the blocks by name and the controller mapped by yosys
netlist/pll.spice: kaitune/logic/pllctrl.v kaitune/cells/synth.py kaitune/cells/stdcells.py \
  kaitune/cells/vco.py kaitune/cells/cp.py kaitune/cells/lpf.py kaitune/cells/divider.py kaitune/cells/pfd.py

layouts: $(LAYOUTS)

build/gds/%.gds: kaitune/layout/%.py kaitune/layout/kit.py kaitune/layout/route.py kaitune/records/%.toml
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r kaitune/layout/$*.py -rd out=$@

# Rows of standard cells, placed and routed from the netlist
$(ROW_CELLS:%=build/gds/%.gds): build/gds/%.gds: kaitune/layout/%.py kaitune/layout/rows.py kaitune/layout/kit.py netlist/%.spice
build/gds/divider.gds: kaitune/layout/tspc.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r kaitune/layout/$*.py -rd out=$@

# Every view from source, whatever is on disk
views: venv
	$(PY) -m kaitune build $(CELLS)
	mkdir -p build/gds
	for cell in $(DRAWN); do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r kaitune/layout/$$cell.py -rd out=build/gds/$$cell.gds || exit 1; \
	done

# Common centroid, dummies and guard ring of the charge pump's mirrors
layout-checks: | venv
	$(PY) -m kaitune.layout.centroid build/gds/cp.gds cp \
	  --group up_a=pu0,pu1,pu2,pu3 --group up_b=pu4,pu5,pu6,pu7 --group up_rep=pr0,pr1,pr2,pr3
	$(PY) -m kaitune.layout.centroid build/gds/cp.gds cp \
	  --group dn_a=nd0,nd1,nd2,nd3 --group dn_b=nd4,nd5,nd6,nd7 --group dn_rep=nr0,nr1,nr2,nr3

clean:
	rm -rf build
