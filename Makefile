PYTHON ?= python3
CONFIG := signoff/tabrel.toml
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
RTL := rtl/tabrel_control.sv

.PHONY: all build cosim control layout extracted model plots test unit signoff convert records trim-transistors timing clean blocks blocks-signoff

all: build

build: cosim control layout extracted model

# CO-SIMULATION IMAGES
cosim: build/cosim/bank1.vvp

build/cosim/bank%.vvp: bench/cosim/tabrel_bank.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Ptabrel_bank.CHANNELS=$* -s tabrel_bank -o $@ $^

# CHANNEL MODEL IN ICARUS AND VERILATOR
MODEL := model/tabrel_channel_model.sv model/tabrel_model_bench.sv

model: build/model/bench.vvp build/model/verilator/tabrel_model

build/model/bench.vvp: $(RTL) $(MODEL)
	@mkdir -p $(@D)
	iverilog -g2012 -s tabrel_model_bench -o $@ $^

build/model/verilator/tabrel_model: $(RTL) $(MODEL)
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module tabrel_model_bench \
		--Mdir $(@D) -o $(@F) $^ >build/model/verilator.log

# CONTROL AS KIT CELLS
control: build/control/tabrel_control.spice

build/control/tabrel_control.json: $(RTL)
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/control/synth.log -p "read_slang $(RTL) --top tabrel_control; \
		synth -top tabrel_control -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt -purge; \
		insbuf -buf sg13g2_buf_1 A X; opt_clean; stat -liberty $(LIBERTY); write_json $@"

build/control/tabrel_control.spice: build/control/tabrel_control.json tabrel/netlist.py
	$(PYTHON) -m tabrel.netlist $< $(CELLS_SPICE) --top tabrel_control --out $@

# DRAWN CORE
layout: build/layout/tabrel_dac.gds

build/layout/tabrel_dac.gds: layout/tabrel_dac.py spice/tabrel_dac.spice
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tabrel_dac.py

# BLOCKS DRAWN AHEAD OF THE CHANNEL
# Each script writes build/layout/CELL.gds and the netlist that LVS compares it with (the
# schematic less its estimated wire loads); signoff/CELL.toml checks the cell on its own. The
# channel still simulates these blocks from their schematics, and make test runs none of this.
BLOCKS := tabrel_comparator tabrel_bias tabrel_window tabrel_clkdrv

blocks: $(BLOCKS:%=build/layout/%.gds) build/reduced/tabrel_window.spice

blocks-signoff: blocks
	status=0; for cell in $(BLOCKS); do signoff run signoff/$$cell.toml -j 2 || status=1; done; exit $$status

build/layout/%.gds: layout/%.py spice/%.spice
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<

build/extracted/tabrel_window.spice: build/layout/tabrel_window.gds spice/tabrel_window.spice
	signoff extract signoff/tabrel_window.toml -D reduced= --out build/signoff/extract tabrel_window

build/reduced/tabrel_window.spice: build/extracted/tabrel_window.spice build/layout/tabrel_window.gds tabrel/reduce.py
	$(PYTHON) -m tabrel.reduce $< --layout build/layout/tabrel_window.gds --keep vout vmid over rstwe rstweb --out $@

# EXTRACTED CORE, REDUCED
# Both configurations simulate the reduced netlist. Every capacitor on the amplifier gate, the
# electrode, vout and the first-stage drain is kept whatever its size.
extracted: build/reduced/tabrel_dac.spice

build/extracted/tabrel_dac.spice: build/layout/tabrel_dac.gds spice/tabrel_dac.spice
	signoff extract signoff/tabrel_dac.toml -D reduced= --out build/signoff/extract tabrel_dac

build/reduced/tabrel_dac.spice: build/extracted/tabrel_dac.spice build/layout/tabrel_dac.gds tabrel/reduce.py
	$(PYTHON) -m tabrel.reduce $< --layout build/layout/tabrel_dac.gds --keep g we vout x --out $@

# PICTURES FOR THE DOCUMENTATION
# The transfer plot also takes the model bench's codes from a signoff run that holds it; point
# MODEL_SPEC at build/signoff/tabrel.sim.model/spec after a single signoff sim of that bench.
MODEL_SPEC ?= build/signoff/tabrel/spec
RECORD_PLOTS := doc/records_transfer.png doc/records_range.png doc/records_electrode.png doc/records_history.png

plots: doc/tabrel_dac_layout.png $(RECORD_PLOTS)

doc/tabrel_dac_layout.png: build/layout/tabrel_dac.gds layout/plot.py
	klayout -zz -r layout/plot.py

$(RECORD_PLOTS) &: tabrel/plots.py $(wildcard doc/records/*.csv) $(MODEL_SPEC)/model/tt/command.log
	$(PYTHON) -m tabrel.plots --records doc/records --spec $(MODEL_SPEC) --out doc

# CHECKS
# The unit tests (about two minutes, most of it the logic bench in Icarus) run beside the
# channel's sign-off, with their output kept in build/unit.log and printed after it, so that
# they take no time of their own. Every part runs whatever another's verdict, and any part
# failing fails the target.
test: model build
	@mkdir -p build/signoff
	$(RECORD_COMMIT)
	$(PYTHON) -m pytest -q tests > build/unit.log 2>&1 & unit=$$!; \
	signoff run $(CONFIG); channel=$$?; \
	wait $$unit; tests=$$?; cat build/unit.log; \
	signoff run signoff/tabrel_dac.toml; core=$$?; \
	test $$channel -eq 0 -a $$tests -eq 0 -a $$core -eq 0

unit: model
	$(PYTHON) -m pytest -q tests

# The commit comes first in build/signoff/commit.txt, then any uncommitted change to the design,
# so that tabrel.datasheet can refuse figures of another commit.
DESIGN := bench tabrel model spice rtl layout
define RECORD_COMMIT
git rev-parse HEAD > build/signoff/commit.txt
git status --porcelain -- $(DESIGN) >> build/signoff/commit.txt
endef

# Both configurations run whatever the first one's verdict, and either failing fails the target.
signoff: build
	@mkdir -p build/signoff
	$(RECORD_COMMIT)
	signoff run $(CONFIG); channel=$$?; \
	signoff run signoff/tabrel_dac.toml; core=$$?; \
	test $$channel -eq 0 -a $$core -eq 0

convert: build
	signoff sim $(CONFIG) function --corner tt

# RECORDS OUTSIDE CI
# Block runs at tt for the model (about 6 CPU minutes), then the records on it; the tables are kept.
records: build
	signoff sim $(CONFIG) records --corner tt
	cp build/signoff/tabrel.sim.records/spec/records/tt/*.csv doc/records/

# The trim search on transistors at tt, in rounds of up to nine conversions at once: about an
# hour and a half on 8 cores with nothing else running (89 minutes on 985c384); its log is
# build/signoff/trim_transistors.
trim-transistors: build
	signoff sim $(CONFIG) trim_transistors --corner tt --out build/signoff/trim_transistors

clean:
	rm -rf build

# PHASE TABLES FOR THE DOCUMENTATION
timing: doc/timing_g1.txt doc/timing_g4.txt

build/logic/timing_table.vvp: bench/logic/timing_table.sv $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

doc/timing_g%.txt: build/logic/timing_table.vvp
	vvp -n $< +gain=$* | grep -v '\$$finish' > $@
