PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PYTHON ?= python3
# the scripts in layout/ and benches/ import this tree's namset package, as python -m does
RUN := PYTHONPATH=$(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH)) $(PYTHON)
# The kit's PCell library writes preprocessed modules under fixed names in TMPDIR, so two KLayout
# runs at once (the sign-off builds its faults side by side) overwrite each other's. Each copy of
# the project therefore keeps its own folder. KLayout's Python reads KLAYOUT_PYTHONPATH, not
# PYTHONPATH, and does not look in the script's folder, so the generators find namset and the
# modules beside them through it.
KLAYOUT := mkdir -p $(CURDIR)/build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PYTHONPATH=$(CURDIR):$(CURDIR)/layout klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# parallel xschem runs can exit 1 with no netlist unless undo stays in memory
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[file normalize xschem]'

CELLS := ota mdac
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := build/gds/ota.gds build/gds/mdac.gds

.PHONY: bench all netlists layouts check-ring check-array coupling layout-term picture standin setup test signoff pending tables size gains report studies headroom op offset switch-study step-long residue-long clean

all: netlists layouts check-ring check-array

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym | $(HOME)/.xschem
	mkdir -p build/xschem
	$(XSCHEM) -o build/xschem $<
	test -s $@
	! grep -n 'IS MISSING' $@

build/xschem/mdac.spice: xschem/ota.sch xschem/ota.sym

$(HOME)/.xschem:
	mkdir -p $@

build/gds/ota.gds: build/xschem/ota.spice $(wildcard layout/*.py)
	mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/ota.py
	test -s $@

build/gds/mdac.gds: build/xschem/mdac.spice build/gds/ota.gds $(wildcard layout/*.py)
	mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/mdac.py
	test -s $@

check-ring: build/gds/ota.gds
	$(RUN) layout/check_guard_ring.py build/gds/ota.gds

check-array: build/gds/mdac.gds build/xschem/mdac.spice
	$(RUN) layout/check_array.py build/gds/mdac.gds build/xschem/mdac.spice

build/extracted/mdac.spice: build/gds/mdac.gds build/xschem/mdac.spice
	signoff extract signoff/mdac.toml mdac
	test -s $@

# the picture of the stage in doc/mdac.rst, committed with this target as its generator
picture: build/gds/mdac.gds
	$(KLAYOUT) -zz -r layout/render.py -rd png=doc/mdac_layout.png

# wiring from sum to vout and to the Cf bottom plates on the extracted stage
coupling: build/extracted/mdac.spice
	$(RUN) layout/check_coupling.py build/extracted/mdac.spice --spec specs/mdac.yaml

# the layout's part of the gain error at tt, after a sign-off: the residue bench on the schematic
# against the sign-off's run on the extracted stage
layout-term:
	signoff sim signoff/mdac.toml residue --corner tt --schematic
	$(RUN) benches/layout_term.py build/signoff/mdac/spec/values.csv build/signoff/mdac.sim.residue/spec/values.csv

# a study input, not a signed-off view: the schematic stage around the ota as extracted for its
# sign-off; signoff sim ... -D stage=standin runs a stage bench on it
standin: build/standin/mdac.spice

build/standin/mdac.spice: build/xschem/mdac.spice build/gds/ota.gds
	signoff extract signoff/mdac.toml ota
	mkdir -p build/standin
	sed '/^\.subckt ota /,/^\.ends/d' build/xschem/mdac.spice > $@.tmp
	cat build/extracted/ota.spice >> $@.tmp
	test "$$(grep -c '^\.subckt \(mdac\|ota\) ' $@.tmp)" = 2
	mv $@.tmp $@

setup: | $(HOME)/.xschem
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e ".[test]"

NAMSET_TABLES ?= $(CURDIR)/build/tables
export NAMSET_TABLES
TABLES := $(NAMSET_TABLES)/.built

test: setup $(TABLES)
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run signoff/mdac.toml -v

pending:
	@cat signoff/pending

# gm/ID tables of both devices at every corner and temperature, in build/tables or $(NAMSET_TABLES);
# namset tables writes the stamp itself when the folder holds the full set, so a set built by hand counts
tables: $(TABLES)

$(TABLES): namset/tables.py namset/templates/sweep.sp.j2 | setup
	$(PYTHON) -m namset tables --devices sg13_hv_nmos,sg13_hv_pmos --corners all
	test -f $@

# sizing table of the stage; SIZE_FLAGS=--write puts the sizes into xschem/ota.sch and xschem/mdac.sch
size: $(TABLES)
	$(PYTHON) -m namset size mdac $(SIZE_FLAGS)

# wall time and peak memory of namset size mdac on one core and of namset tables on BENCH_JOBS cores
BENCH_JOBS ?= 2
bench: $(TABLES)
	$(RUN) benches/speed.py --jobs $(BENCH_JOBS)

# Namset's OTA gain beside the ota_ac bench of the last sign-off run
gains: $(TABLES)
	$(PYTHON) -m namset gains

# Namset's tau, gain and noise of the drawn stage beside the last sign-off run
report: $(TABLES)
	$(PYTHON) -m namset report mdac

HOT_CORNERS := ss_hot sf_hot ff_hot_low

studies: headroom offset switch-study

# output branch at 0.3 V and the gain there, on the schematic and on the extracted cell
headroom: all
	for corner in $(HOT_CORNERS); do \
	    for view in --schematic ""; do \
	        signoff sim signoff/mdac.toml ota_ac --corner $$corner $$view || exit 1; \
	        signoff sim signoff/mdac.toml headroom --corner $$corner $$view || exit 1; \
	    done; \
	done

CORNERS := tt ss_hot ff_cold ss_cold ff_hot_low sf_hot fs_cold ss_capbcs ff_capwcs

# node voltages, node impedances and device margins of the ota on the schematic, in build/op/CORNER;
# a failed command is also looked for in its log, because signoff sim can exit 0 after one
op: netlists
	for corner in $(CORNERS); do \
	    log=build/op/$$corner/spec/operating_point/$$corner/command.log; \
	    signoff sim signoff/mdac.toml operating_point --schematic --corner $$corner --out build/op/$$corner || exit 1; \
	    if grep -q '^operating_point: ' $$log || ! grep -q '^largest_impedance_kohm = ' $$log; then \
	        echo "op: the bench failed at $$corner, see $$log"; exit 1; \
	    fi; \
	done

# long forms of the short benches that the sign-off runs: p2 held for 1 us with steps of at most
# 50 ps, and the residue with steps of at most 100 ps; on the extracted stage, or with STAGE=xschem
# on the schematic and STAGE=standin on the stand-in
STAGE ?= extracted
NETLIST_FLAGS = $(if $(filter extracted,$(STAGE)),,--schematic -D stage=$(STAGE))
LONG_CORNERS ?= tt,ss_hot

step-long: netlists layouts standin
	signoff sim signoff/mdac.toml step $(NETLIST_FLAGS) --corner $(LONG_CORNERS) --at hold=1u --at largest_step=50p \
	    --out build/long/step_$(STAGE)

residue-long: netlists layouts standin
	signoff sim signoff/mdac.toml residue $(NETLIST_FLAGS) --corner $(LONG_CORNERS) --samples 0 \
	    --at largest_step=100p --out build/long/residue_$(STAGE)

# step errors of the stage at ss_hot against the widths of its switches
switch-study: build/xschem/mdac.spice
	$(RUN) benches/switch_study.py --corner ss_hot

offset: build/xschem/ota.spice
	$(RUN) benches/offset_hand.py build/xschem/ota.spice
	$(RUN) benches/offset_hand.py --per-finger build/xschem/ota.spice
	$(RUN) benches/offset_split.py build/xschem/ota.spice

clean:
	rm -rf build
