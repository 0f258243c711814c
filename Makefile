# onelna: benches, layouts, tests and sign-off

CONFIGS := signoff/onelna.toml signoff/onelna_core.toml signoff/onelna_bias.toml
BENCHES := sp noise stab coil large power loop startup model cost sp_byp stab_byp large_byp power_byp off mode supply_seq ctrl twotone_byp mode_rf
CELLS   := lna_core lna_bias
PYTHON  ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all setup build layout rtl pytest latchup vias signoff test crossings lead-stab layout-png clean

# every bench at tt
all: build
	@for bench in $(BENCHES); do \
	    signoff sim signoff/onelna.toml $$bench --corner tt || exit 1; \
	done

# Python packages, once per checkout
setup: build/.requirements

build/.requirements: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

build: setup layout rtl
	$(PYTHON) -m compileall -q onelna
	sh tests/cases/make_cases.sh

# lna_ctrl for ngspice's d_cosim, with the kit's clock gate
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rtl: build/rtl/lna_ctrl_cosim.vvp

build/rtl/lna_ctrl_cosim.vvp: rtl/lna_ctrl_cosim.sv rtl/lna_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s lna_ctrl_cosim -o $@ $^ $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v \
	    2> build/rtl/lna_ctrl_cosim.log || { cat build/rtl/lna_ctrl_cosim.log; exit 1; }

layout: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/*.py
	mkdir -p build/layout
	klayout -zz -r $< -rd output=$@

pytest: build
	$(PYTHON) -m pytest -q

signoff: build
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# substrate-tie distance (LU.b) of every drawn cell
latchup: layout
	$(PYTHON) -m onelna.latchup $(CELLS:%=build/layout/%.gds)

# via cuts that stick out of the metal below or above, which the kit's enclosure rules pass
vias: layout
	$(PYTHON) -m onelna.vias $(CELLS:%=build/layout/%.gds)

test: pytest latchup vias signoff

# short benches at the corner crossings, schematic and extracted, outside CI
crossings: build
	$(PYTHON) -m onelna.crossings --output doc/crossings.md --schematic
	$(PYTHON) -m onelna.crossings --output doc/crossings.md

# the layout pictures in doc/
layout-png: layout
	for cell in $(CELLS); do \
	    klayout -zz -r layout/snapshot.py -rd input=build/layout/$$cell.gds -rd output=doc/$${cell}_layout.png || exit 1; \
	done

# stab at ss_hot and ff_cold with the drawn Q2 base leads put back, outside CI
lead-stab: build
	signoff sim signoff/onelna.toml stab --corner ss_hot,ff_cold --samples 0 -j 2 --out build/leads
	$(PYTHON) -m onelna.leads build/leads build/layout/lna_core.leads

clean:
	rm -rf build

# Touchstone files of the extracted LNA and the datasheet's tables and curves, outside CI
.PHONY: s2p datasheet

# stab and sp at the five corners, then build/s2p/onelna_CORNER.s2p checked against sp's S21
s2p: build
	$(PYTHON) -m onelna.touchstone --output build/s2p

# signoff run on the extracted view, signoff sim on the schematic and the supply and ground sweep,
# into doc/datasheet_tables.md
datasheet: build
	$(PYTHON) -m onelna.datasheet --work build/datasheet --output doc/datasheet_tables.md

# The resistor-fed bias against the replica loop, and the transistors' linearity
# against the model, outside CI
.PHONY: plain-feed linearity

RF_CORNERS := tt,ss_hot,ff_cold

# both feeds at RF_CORNERS, into build/plain/summary.md
plain-feed: build
	$(PYTHON) -m onelna.plainfeed generate
	klayout -zz -r benches/plain/area.py -rd gds=build/layout/lna_bias.gds -rd output=build/plain/area.json
	signoff sim benches/linearity/onelna_linearity.toml sp noise large compression blocker modelfit \
	    --corner $(RF_CORNERS) --samples 0 -j 2 --out build/plain/replica
	@# The resistor feed misses rows of the specification at the slow corner, which signoff sim
	@# reports with status 1. The report below still fails on any run that gave no figure.
	-signoff sim benches/plain/onelna_plain.toml sp noise large compression blocker modelfit \
	    --corner $(RF_CORNERS) --samples 0 -j 2 --out build/plain/resistor
	$(PYTHON) -m onelna.plainfeed report --replica build/plain/replica --resistor build/plain/resistor \
	    --corners $(RF_CORNERS) --area build/plain/area.json --output build/plain/summary.md

# compression and two tones at RF_CORNERS, into build/linearity/ and doc/linearity_compression.png
linearity: build
	signoff sim benches/linearity/onelna_linearity.toml compression twotone modelfit \
	    --corner $(RF_CORNERS) --samples 0 -j 2 --out build/linearity/run
	$(PYTHON) -m onelna.linearity report --run build/linearity/run --corners $(RF_CORNERS) \
	    --csv-dir build/linearity --plot doc/linearity_compression.png --output build/linearity/summary.md
