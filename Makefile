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

.PHONY: all layouts netlists driver off-drivers lef models kpex extracted benches characterise test unit check-layout check-nets signoff twotone-full study clean

all: layouts netlists driver off-drivers lef models extracted benches characterise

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

# the driver stage, netlisted from its schematic with the subcircuits it places, and its layout
driver: build/netlists/driver.spice build/gds/driver.gds

build/netlists/driver.spice: xschem/driver.sch xschem/bias.sch $(wildcard xschem/*.sym) murpacells/schematic.py murpacells/benches.py \
                             build/netlists/hbt_cell_l.spice $(SIZES:%=build/netlists/damped_bypass_%.spice)
	$(PYTHON) -m murpacells.schematic --cell driver --netlists build/netlists -o $@

# the driver's layout, drawn from its netlist; its core and bias cell also stand alone for their tests
DRIVER_LAYOUT := murpacells/layout/driver.py murpacells/layout/driver_plan.py murpacells/layout/core.py \
                 murpacells/layout/bias_cell.py murpacells/layout/bypass.py murpacells/layout/bypass_params.py \
                 murpacells/layout/cell_array.py murpacells/layout/array_params.py murpacells/layout/draw.py \
                 murpacells/extract.py murpacells/passives.py build/gds/hbt_cell_l.gds

build/gds/driver.gds: build/netlists/driver.spice $(DRIVER_LAYOUT)
	@mkdir -p build/gds $(PCELL_TMP)
	TMPDIR=$(PCELL_TMP) $(KLAYOUT) -zz -rd root=$(CURDIR) -r murpacells/layout/driver.py

build/gds/driver_core.gds build/netlists/driver_core.spice: build/netlists/driver.spice build/netlists/hbt_cell_l.spice $(DRIVER_LAYOUT)
	@mkdir -p build/gds $(PCELL_TMP)
	TMPDIR=$(PCELL_TMP) $(KLAYOUT) -zz -rd root=$(CURDIR) -r murpacells/layout/core.py

build/gds/driver_bias.gds build/netlists/driver_bias.spice: build/netlists/driver.spice murpacells/layout/bias_cell.py \
                                                          murpacells/layout/draw.py
	@mkdir -p build/gds $(PCELL_TMP)
	TMPDIR=$(PCELL_TMP) $(KLAYOUT) -zz -rd root=$(CURDIR) -r murpacells/layout/bias_cell.py

# Off-grid drivers: the schematic with one segment fewer and with the
# resonators at the inductor_size factor, netlisted from a patched copy and
# drawn by the same generator under their own names
OFF_DRIVERS        := driver_shrunk driver_resized
PATCH_driver_shrunk  := tests/faults/array_shrunk.patch
PATCH_driver_resized := tests/faults/inductor_size.patch

$(OFF_DRIVERS:%=build/netlists/%.spice): build/netlists/%.spice: xschem/driver.sch xschem/bias.sch $(wildcard xschem/*.sym) \
                                         murpacells/schematic.py build/netlists/driver.spice tests/faults/array_shrunk.patch \
                                         tests/faults/inductor_size.patch
	rm -rf build/offgrid/$*
	mkdir -p build/offgrid/$*
	cp -r xschem build/offgrid/$*/
	patch -s -p1 -d build/offgrid/$* < $(PATCH_$*)
	$(PYTHON) -m murpacells.schematic --cell driver --schematic build/offgrid/$*/xschem/driver.sch --netlists build/netlists \
	    -o build/offgrid/$*/driver.spice
	sed 's/^\.subckt driver /.subckt $* /' build/offgrid/$*/driver.spice > $@

$(OFF_DRIVERS:%=build/gds/%.gds): build/gds/%.gds: build/netlists/%.spice $(DRIVER_LAYOUT)
	@mkdir -p build/gds $(PCELL_TMP)
	TMPDIR=$(PCELL_TMP) $(KLAYOUT) -zz -rd root=$(CURDIR) -rd cell=$* -r murpacells/layout/driver.py

off-drivers: $(OFF_DRIVERS:%=build/gds/%.gds)

# the driver's LEF abstract, written by Magic from its GDS; lef/driver.lef is its committed copy
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

lef: build/lef/driver.lef

build/lef/driver.lef: build/gds/driver.gds murpacells/layout/lef.tcl
	@mkdir -p build/lef
	rm -f build/lef/magic.lef
	GDS=build/gds/driver.gds CELL=driver LEF=build/lef/magic.lef magic -dnull -noconsole -rcfile $(MAGICRC) \
	    murpacells/layout/lef.tcl > build/lef/driver.log 2>&1
	{ echo "# Generated by make lef (Magic's lef write, murpacells/layout/lef.tcl) from build/gds/driver.gds"; \
	  cat build/lef/magic.lef; } > $@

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

unit: $(KPEX) layouts netlists build/netlists/driver.spice build/gds/driver.gds build/gds/driver_core.gds build/gds/driver_bias.gds
	$(PYTHON) -m pytest -q tests

check-layout: layouts driver off-drivers
	$(PYTHON) -m murpacells.checks layout $(CELLS:%=build/gds/%.gds) build/gds/driver.gds $(OFF_DRIVERS:%=build/gds/%.gds)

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
