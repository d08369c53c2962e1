# ==========================================================================
# Makefile   build, test and sign-off targets of murpacells
# ==========================================================================

PYTHON   ?= python3
KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk
PDK      := ihp-sg13g2
export PDK_ROOT PDK

KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell library writes its preprocessed modules to the temp folder under
# fixed names and deletes them, so two runs at once break each other. Each
# KLayout run therefore gets a temp folder of its own.
PCELL_TMP = $(CURDIR)/build/tmp/$(basename $(@F))

SIZES    := s m l
HBT      := $(SIZES:%=hbt_cell_%)

# every other emitter count the generator accepts, held for drc, lvs and pex
HBT_NX   := $(patsubst %,hbt_cell_nx%,1 2 3 5 6 8 9)

# bypass primitives, with the one array size between m and l
ARRAYS   := $(foreach primitive,cmim_array rppd_array,$(SIZES:%=$(primitive)_%)) cmim_array_w25_l25_m9 rppd_array_w20_l0p5_n3
BYPASS   := $(ARRAYS) $(SIZES:%=damped_bypass_%)

# arrays of hbt_cell_l, the named sizes and every other count from 2 to 8
CELL_ARRAY := $(SIZES:%=cell_array_%) $(patsubst %,cell_array_n%,3 5 6 7)

# primitives with no device, held by the nets check where signoff's lvs cannot
WIRES    := $(SIZES:%=guard_ring_%) $(SIZES:%=ground_shield_%) $(SIZES:%=topmetal_line_%)

INDUCTOR := $(SIZES:%=inductor_%)

# sizes off the named grid, each drawn from its values, such as inductor_w5_d60p1
OFF_GRID := $(shell $(PYTHON) -m murpacells.layout.catalogue)
ifeq ($(strip $(OFF_GRID)),)
$(error murpacells.layout.catalogue gave no off-grid cells)
endif
WIRES    += $(filter guard_ring_% ground_shield_% topmetal_line_%,$(OFF_GRID))
INDUCTOR += $(filter inductor_%,$(OFF_GRID))

CELLS    := $(HBT) $(HBT_NX) $(BYPASS) $(CELL_ARRAY) $(WIRES) $(INDUCTOR) \
            $(filter cmim_array_% rppd_array_% damped_bypass_%,$(OFF_GRID))

.PHONY: all layouts netlists driver models kpex extracted benches characterise test unit check-layout check-nets signoff twotone-full study clean

all: layouts netlists driver models extracted benches characterise

# --------------------------------------------------------------------------
# Layouts and schematics
# --------------------------------------------------------------------------

layouts: $(CELLS:%=build/gds/%.gds)

netlists: $(CELLS:%=build/netlists/%.spice)

build/gds/hbt_cell_%.gds build/netlists/hbt_cell_%.spice: murpacells/layout/hbt_cell.py murpacells/layout/hbt_params.py \
                                                        murpacells/layout/draw.py murpacells/kit.py
	@mkdir -p build/gds build/netlists $(PCELL_TMP)
	TMPDIR=$(PCELL_TMP) $(KLAYOUT) -zz -rd size=$* -rd root=$(CURDIR) -r murpacells/layout/hbt_cell.py

build/gds/cell_array_%.gds build/netlists/cell_array_%.spice: murpacells/layout/cell_array.py murpacells/layout/array_params.py \
                                                            murpacells/layout/draw.py murpacells/kit.py \
                                                            build/gds/hbt_cell_l.gds build/netlists/hbt_cell_l.spice
	@mkdir -p build/gds build/netlists $(PCELL_TMP)
	TMPDIR=$(PCELL_TMP) $(KLAYOUT) -zz -rd size=$* -rd root=$(CURDIR) -r murpacells/layout/cell_array.py

# one generator draws several primitives: $(1) the primitive, $(2) the generator
define primitive_rule
build/gds/$(1)_%.gds build/netlists/$(1)_%.spice: murpacells/layout/$(2).py murpacells/layout/$(2)_params.py \
                                                  murpacells/layout/draw.py murpacells/kit.py
	@mkdir -p build/gds build/netlists $$(PCELL_TMP)
	TMPDIR=$$(PCELL_TMP) $$(KLAYOUT) -zz -rd primitive=$(1) -rd size=$$* -rd root=$$(CURDIR) -r murpacells/layout/$(2).py
endef

$(foreach primitive,cmim_array rppd_array damped_bypass,$(eval $(call primitive_rule,$(primitive),bypass)))
$(foreach primitive,guard_ring ground_shield,$(eval $(call primitive_rule,$(primitive),shield)))
$(foreach primitive,inductor topmetal_line,$(eval $(call primitive_rule,$(primitive),passive)))

# the driver stage, netlisted from its schematic with the subcircuits it places
driver: build/netlists/driver.spice

build/netlists/driver.spice: xschem/driver.sch xschem/bias.sch $(wildcard xschem/*.sym) murpacells/schematic.py murpacells/benches.py \
                             build/netlists/hbt_cell_l.spice $(SIZES:%=build/netlists/damped_bypass_%.spice)
	$(PYTHON) -m murpacells.schematic --cell driver --netlists build/netlists -o $@

# --------------------------------------------------------------------------
# Passive models
# --------------------------------------------------------------------------

models: build/models/passives.lib

build/models/passives.lib: murpacells/passives.py murpacells/kit.py
	@mkdir -p $(@D)
	$(PYTHON) -m murpacells.passives -o $@

# --------------------------------------------------------------------------
# Extraction of the inductor cells with kpex
# --------------------------------------------------------------------------

# kpex runs on Python 3.12 only
KPEX_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV   := build/venv-kpex
KPEX        := $(KPEX_VENV)/bin/kpex

kpex: $(KPEX)

$(KPEX):
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q --disable-pip-version-check klayout-pex==0.6.12

extracted: $(INDUCTOR:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds build/netlists/%.spice murpacells/extract.py murpacells/passives.py | $(KPEX)
	$(PYTHON) -m murpacells.extract $*

# --------------------------------------------------------------------------
# Benches and CACE
# --------------------------------------------------------------------------

CACE_VENV := build/venv-cace
CACE      := $(CACE_VENV)/bin/cace
CACE_DUT  := build/cace/netlist/schematic/hbt_cell.spice

BENCHES  := hbt_cell cmim_array rppd_array damped_bypass cell_array ground_shield inductor_s inductor_m inductor_l \
            sparams compression efficiency devices twotone_ci twotone_full quiescent powerup pulse_line

benches: $(BENCHES:%=build/benches/%.spice)

build/benches/%.spice: xschem/tb/%.sch $(wildcard xschem/*.sym xschem/*.sch) murpacells/benches.py
	$(PYTHON) -m murpacells.benches $< -o $@

# the sg13_lv probes come from the LVS schematic of the driver
build/benches/quiescent.spice build/benches/powerup.spice: build/benches/%.spice: xschem/tb/%.sch $(wildcard xschem/*.sym xschem/*.sch) \
                                                            murpacells/benches.py build/netlists/driver.spice
	$(PYTHON) -m murpacells.benches $< --lv-netlist build/netlists/driver.spice -o $@

# one two-tone deck for each spacing, ci at 1 GHz and full at 100 MHz
build/benches/twotone_ci.spice: xschem/tb/twotone.sch $(wildcard xschem/*.sym xschem/*.sch) murpacells/benches.py
	$(PYTHON) -m murpacells.benches xschem/tb/twotone.sch --condition spacing=1e9 -o $@

build/benches/twotone_full.spice: xschem/tb/twotone.sch $(wildcard xschem/*.sym xschem/*.sch) murpacells/benches.py
	$(PYTHON) -m murpacells.benches xschem/tb/twotone.sch --condition spacing=100e6 -o $@

# CACE 2.x needs Python 3.10 or newer
.PHONY: cace
cace: $(CACE)

$(CACE):
	$(PYTHON) -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install -q cace==2.13.0

$(CACE_DUT): $(HBT:%=build/netlists/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

# CACE's own xschem runs fail where HOME has no .xschem
characterise: netlists $(CACE) $(CACE_DUT)
	@mkdir -p $(HOME)/.xschem
	$(CACE) cace/hbt_cell.yaml --source schematic -j 3 --no-progress-bar

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: all unit check-layout check-nets signoff

unit: $(KPEX) layouts netlists build/netlists/driver.spice
	$(PYTHON) -m pytest -q tests

check-layout: layouts
	$(PYTHON) -m murpacells.checks layout $(CELLS:%=build/gds/%.gds)

check-nets: layouts netlists
	@set -e; for cell in $(WIRES); do \
	    $(PYTHON) -m murpacells.checks nets build/gds/$$cell.gds build/netlists/$$cell.spice; \
	done

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/driver.toml -D spacing=ci

# the 100 MHz two-tone run on the schematic, at each corner
CORNERS  := tt slow fast

twotone-full: driver models build/benches/twotone_full.spice
	@rm -f build/twotone_full.tmp build/twotone_full.txt
	@set -e; for corner in $(CORNERS); do \
	    signoff sim signoff/driver.toml twotone --schematic --corner $$corner > build/twotone_full_$$corner.log; \
	    grep -E '^(twotone |row )' build/twotone_full_$$corner.log >> build/twotone_full.tmp; \
	done
	mv build/twotone_full.tmp build/twotone_full.txt

# design sweeps of doc/design.rst, outside CI
STUDIES  := loadpull cells inductors stability timing bias

study: driver models benches
	@set -e; for sweep in $(STUDIES); do \
	    $(PYTHON) -m murpacells.study $$sweep --jobs 2 -o build/study/$$sweep.txt; \
	done

clean:
	rm -rf build
