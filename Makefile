# duithermtrip: build, main job and tests

KIT       := $(PDK_ROOT)/ihp-sg13g2
KIT_CELLS := $(KIT)/libs.ref/sg13g2_stdcell
LIBERTY   := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON    ?= python3
RTL       := rtl/ctrl.sv rtl/ctrl_core.sv rtl/ctrl_hold.sv rtl/sequencer.sv rtl/sar.sv
CONFIGS   := $(wildcard signoff/*.toml)
CODE      ?= 0
TJ        ?= 80
IB        ?= reference
# The specification check of the channel has about 70 runs. With 96 jobs signoff
# starts them all at once, and the kit-cell supply transients, the longest, share
# the cores from the start instead of waiting behind the locked rows' runs. Each
# planted fault gets the job count divided by the number of faults.
SIGNOFF_JOBS ?= 96

export TMPDIR := /tmp

.PHONY: all build rtl ctrl layout gds rules decide test pytest signoff pending blocks clean \
        model-fit model-sweep model-spread model-vbg datasheet flow

all: decide

build: rtl ctrl layout

# RTL for d_cosim; the kit's clock gate and latch models are taken from the PDK at build time
rtl: build/rtl/ctrl.vvp

build/rtl/kit_cells.v: $(KIT_CELLS)/verilog/sg13g2_stdcell.v $(KIT_CELLS)/verilog/sg13g2_udp.v
	mkdir -p $(@D)
	echo '`timescale 1ns/1ps' > $@.tmp
	awk '/^module sg13g2_(lgcp_1|dlhrq_1) /,/^endmodule/' $(KIT_CELLS)/verilog/sg13g2_stdcell.v >> $@.tmp
	awk '/^primitive ihp_latch/,/^endprimitive/' $(KIT_CELLS)/verilog/sg13g2_udp.v >> $@.tmp
	grep -q 'module sg13g2_lgcp_1' $@.tmp && grep -q 'module sg13g2_dlhrq_1' $@.tmp
	grep -q 'primitive ihp_latch ' $@.tmp && grep -q 'primitive ihp_latch_r ' $@.tmp
	mv $@.tmp $@

build/rtl/ctrl.vvp: rtl/ctrl_cosim.sv $(RTL) build/rtl/kit_cells.v
	iverilog -g2012 -Wall -s ctrl_cosim -o $@ rtl/ctrl_cosim.sv $(RTL) build/rtl/kit_cells.v

# ctrl as kit cells for the supply testbench, and the same netlist as Verilog for the logic bench
ctrl: build/ctrl/ctrl.spice build/ctrl/ctrl_gates.v

build/ctrl/ctrl_gates.v: build/ctrl/ctrl.spice flow/spice_verilog.py rtl/ctrl_core.sv
	$(PYTHON) flow/spice_verilog.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice \
	  $(KIT_CELLS)/verilog/sg13g2_stdcell.v $@ --parameters-from rtl/ctrl_core.sv

build/ctrl/ctrl.spice: $(RTL) flow/synth.tcl flow/netlist_spice.py flow/ctrl_top.spice
	mkdir -p $(@D)
	for part in ctrl_core ctrl_hold; do \
	  LIBERTY=$(LIBERTY) OUT=build/ctrl/$$part TOP=$$part yosys -q -l build/ctrl/$$part.log -c flow/synth.tcl || exit 1; \
	  $(PYTHON) flow/netlist_spice.py build/ctrl/$$part.v $(KIT_CELLS)/spice/sg13g2_stdcell.spice build/ctrl/$$part.spice || exit 1; \
	done
	cat flow/ctrl_top.spice build/ctrl/ctrl_core.spice build/ctrl/ctrl_hold.spice > $@

# drawn core from its Magic script; EXTBlock is added afterwards, as Magic leaves it out of its GDS.
# The channel simulates the core's extraction with capacitance, its parallel fingers merged.
layout: gds build/layout/core_merged.spice
gds: build/layout/core.gds

build/layout/core.gds: layout/core.tcl layout/extblock.py
	mkdir -p $(@D)
	rm -f $@
	OUT=$@ magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl > build/layout/magic.log 2>&1 < /dev/null
	test -s $@ || { tail -n 20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

build/layout/core_merged.spice: build/layout/core.gds layout/merge.py signoff/core.toml
	signoff extract signoff/core.toml core -D parasitics=c
	$(PYTHON) layout/merge.py build/extracted/core.spice $@

# latch-up and wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/layout/core.gds

# one wake-and-decide at tt: make decide CODE=3 TJ=70 (IB=open leaves the ib pin open, IB=partial passes 40% of ib)
decide: build
	DECIDE_CODE=$(CODE) DECIDE_IB=$(IB) signoff sim benches/main.toml decide --corner tt --at temp=$(TJ)

# the test command, with the time of each stage
test:
	@start=$$(date +%s); $(MAKE) --no-print-directory build || exit 1; \
	echo "== build took $$(( $$(date +%s) - start )) s"; start=$$(date +%s); \
	$(MAKE) --no-print-directory pytest || exit 1; \
	echo "== pytest took $$(( $$(date +%s) - start )) s"; start=$$(date +%s); \
	$(MAKE) --no-print-directory rules || exit 1; \
	echo "== rules took $$(( $$(date +%s) - start )) s"; start=$$(date +%s); \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "== signoff took $$(( $$(date +%s) - start )) s"; \
	$(MAKE) --no-print-directory datasheet || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; start=$$(date +%s); \
	  signoff run $$config -j $(SIGNOFF_JOBS) || status=1; \
	  echo "== signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# block testbenches, outside CI
blocks: build
	for bench in frontend dvbe comparator detector noise noise_parts threshold; do \
	  signoff sim benches/blocks.toml $$bench --corner tt || exit 1; \
	done

# ctrl_core through ORFS into build/flow, and the picture of its routed layout
flow:
	flow/run_orfs.sh build/flow
	klayout -zz -r layout/snapshot.py -rd gds=build/flow/results/ihp-sg13g2/ctrl_core/base/6_final.gds -rd png=doc/ctrl_layout.png -rd size=560x560

# datasheet from the last signoff run of the channel and the model's records in doc/
DATASHEET_RUN  ?= build/signoff/duithermtrip
DATASHEET_NAME ?= the signoff run of make test on commit $(shell git rev-parse --short HEAD), $(shell date -u +%F)

datasheet:
	$(PYTHON) doc/datasheet.py --run $(DATASHEET_RUN) --name "$(DATASHEET_NAME)"

# model records, outside CI; each writes its CSV under doc/ and prints its summary
MODEL_FITS    := build/model
MODEL_SAMPLES ?= 10

# the model's fit at each corner from the DC block runs alone
model-fit: build
	for corner in tt ss_cold ff_hot; do \
	  signoff sim model/records.toml model_fit --corner $$corner --samples 0 --out $(MODEL_FITS)/$$corner || exit 1; \
	done

# every code from -20 to 110 C at each corner, one wake a degree with decision noise
model-sweep: model-fit
	$(PYTHON) model/records.py sweep $(MODEL_FITS) doc/model_sweep.csv

# block mismatch at tt, then the model over 200 fixed seeds
model-spread: model-fit
	signoff sim model/records.toml model_fit --corner tt --samples $(MODEL_SAMPLES) -j 1 --out $(MODEL_FITS)/spread
	$(PYTHON) model/records.py spread $(MODEL_FITS) $(MODEL_FITS)/spread doc/model_spread.csv

# trips against the SoC's reference voltage, 0.9 to 1.1 of nominal, at tt
model-vbg: model-fit
	$(PYTHON) model/records.py vbg $(MODEL_FITS) doc/model_vbg.csv

clean:
	rm -rf build
