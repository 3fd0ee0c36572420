# Views are built from source into build/. Fault builds call the GDS writers alone.
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT := KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz
LVS_DECK := $(KLAYOUT_PATH)/tech/lvs/run_lvs.py
LVS_PYTHON ?= $(or $(PYTHON_EXE),python3)

SIZES := blocks/ota_bulk.sizes.yaml
STAGE := ota_bulk_stage1
BLOCK := ota_bulk
SCHEMATICS := $(STAGE) $(BLOCK)
LUT_DEVICES := sg13_lv_nmos sg13_lv_pmos
LUT_CORNERS := typ,ss,ff,sf,fs
LUT_TEMPS := -40,27,125

.PHONY: all setup views gds netlists schematics primitives lut lvs-klayout check-layout signoff prediction test clean

all: views lut

setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

views: gds netlists

gds: build/gds/$(STAGE).gds primitives

primitives: build/gds/primitives.stamp

build/gds/primitives.stamp: layout/primitives.py $(wildcard analogsizer/layout/*.py)
	mkdir -p build/gds
	$(KLAYOUT) -r layout/primitives.py
	touch $@

build/gds/$(STAGE).gds: build/setup.stamp layout/$(STAGE).py $(SIZES) $(wildcard analogsizer/layout/*.py)
	mkdir -p build/gds
	$(PYTHON) layout/$(STAGE).py --sizes $(SIZES) --out $@

schematics: $(SCHEMATICS:%=build/xschem/%.sch)

build/xschem/%.sch: xschem/%.sch build/setup.stamp $(SIZES) analogsizer/schematic.py analogsizer/sizes.py
	mkdir -p build/xschem
	$(PYTHON) -m analogsizer schematic $< --sizes $(SIZES) --out $@

netlists: $(SCHEMATICS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.lvs.spice)

# The block's netlist holds the first stage as xschem finds it beside the block, in build/xschem.
BLOCK_PARTS := build/xschem/$(STAGE).sch xschem/$(STAGE).sym
build/netlist/$(BLOCK).spice build/netlist/$(BLOCK).lvs.spice: $(BLOCK_PARTS)

build/netlist/%.spice: build/xschem/%.sch xschem/xschemrc analogsizer/xschem.py
	$(PYTHON) -m analogsizer netlist $< --out $@

# The kit's deck reads only M lines as transistors, so it gets xschem's LVS netlist.
build/netlist/%.lvs.spice: build/xschem/%.sch xschem/xschemrc analogsizer/xschem.py
	$(PYTHON) -m analogsizer netlist $< --out $@ --lvs

# The gm/ID tables of the sizer, each swept over all cores.
lut: $(LUT_DEVICES:%=build/lut/%.nc)

build/lut/%.nc: build/setup.stamp analogsizer/lut.py analogsizer/ngspice.py
	$(PYTHON) -m analogsizer lut --device $* --corners $(LUT_CORNERS) --temps $(LUT_TEMPS)

# The kit's own LVS, kept out of the GDS build so that a planted layout fault still reaches extraction.
lvs-klayout: build/gds/$(STAGE).gds build/netlist/$(STAGE).lvs.spice
	rm -rf build/lvs/$(STAGE) && mkdir -p build/lvs/$(STAGE)
	$(LVS_PYTHON) $(LVS_DECK) --layout=build/gds/$(STAGE).gds --netlist=build/netlist/$(STAGE).lvs.spice \
	  --topcell=$(STAGE) --run_dir=build/lvs/$(STAGE) --run_mode=deep > build/lvs/$(STAGE)/run.log 2>&1 \
	  || (tail -20 build/lvs/$(STAGE)/run.log; exit 1)
	grep -q "Congratulations! Netlists match" build/lvs/$(STAGE)/run.log \
	  || (tail -20 build/lvs/$(STAGE)/run.log; echo "lvs-klayout: $(STAGE) does not match its schematic"; exit 1)

# Our own layout check. It has no prerequisites, because a fault copy runs it after the GDS writer alone, and
# `-m` puts the working directory first on sys.path, so that a copy checks with its own package.
check-layout:
	@test -n "$(wildcard build/gds/*.gds)" || { echo "check-layout: build/gds holds no .gds file; make gds writes them"; exit 2; }
	$(PYTHON) -m analogsizer check-layout $(wildcard build/gds/*.gds)

signoff: setup views lut
	signoff run signoff/primitives.toml
	signoff run signoff/ota_bulk.toml

# The sizer's predictions for the whole OTA against ngspice. The stage1 and op benches run here, and the loop,
# cmloop, biasloop and op figures and the mismatch samples are read from the last `signoff run signoff/ota_bulk.toml`,
# which must have run on the netlist built now.
prediction: setup views lut
	$(PYTHON) -m analogsizer size blocks/ota_bulk.yaml --evaluate $(SIZES) --check

# The tests of the tables' accuracy read the full tables.
test: setup views lut
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
