# noowattcapsar make targets

COSIM_DIR := build/cosim
COSIM_RTL := rtl/sar_cosim.sv rtl/sar_controller.sv

CONFIG := signoff/noowattcapsar.toml
CORNERS := tt ss_cold ff_hot

.PHONY: typ corners mc test cosim

# Whole converter: the bench's summary and row verdicts from signoff sim, then the table of each
# corner or sample (code, error, decisions, flag, energy and supply power), which the bench only
# keeps in its log. A failed run still prints the tables it has and then fails.
TYP_OUT := build/signoff/typ
CORNERS_OUT := build/signoff/corners
MC_OUT := build/signoff/mc_convert

typ: cosim core
	status=0; signoff sim $(CONFIG) convert --corner tt --out $(TYP_OUT) || status=$$?; \
	python3 scripts/conversions.py $(TYP_OUT) && exit $$status

corners: cosim core
	status=0; signoff sim $(CONFIG) convert -j 3 --out $(CORNERS_OUT) || status=$$?; \
	python3 scripts/conversions.py $(CORNERS_OUT) && exit $$status

# offset over the fixed-seed mismatch run of its row, then the nine values and trim ends over five
# fixed-seed samples at tt (outside CI), added to records/mismatch_convert.csv
mc: cosim core
	signoff sim $(CONFIG) offset --corner tt --out build/signoff/mc_offset
	status=0; signoff sim sweeps/mismatch_convert.toml convert --corner tt -j 3 --out $(MC_OUT) || status=$$?; \
	python3 scripts/record.py convert $(MC_OUT) records/mismatch_convert.csv --status $$status; \
	python3 scripts/conversions.py $(MC_OUT) && exit $$status

# model fitted to block benches at one corner and compared with the convert bench's conversions there
CORNER ?= tt
.PHONY: model inl mts-saving crossings-convert
model: cosim core
	signoff sim $(CONFIG) convert --corner $(CORNER) --samples 0 --out build/signoff/model_$(CORNER)

# long model sweeps, each added to its record in records/ with the commit, pass or fail
inl: core
	status=0; signoff sim $(CONFIG) inl --corner tt --out build/signoff/inl || status=$$?; \
	python3 scripts/record.py inl build/signoff/inl records/inl.csv --status $$status && exit $$status

mts-saving: core
	status=0; signoff sim $(CONFIG) mts --corner tt --out build/signoff/mts || status=$$?; \
	python3 scripts/record.py mts build/signoff/mts records/mts_saving.csv --status $$status && exit $$status

# whole converter at the six crossings, outside CI
crossings-convert: cosim core
	status=0; signoff sim sweeps/crossings_convert.toml convert -j 6 --out build/signoff/crossings_convert || status=$$?; \
	python3 scripts/record.py convert build/signoff/crossings_convert records/crossings_convert.csv --status $$status \
	&& exit $$status

# the project's own tests, the list of what is not met or not built yet, then every sign-off check
# on each configuration in signoff/
#
# On 8 cores or more the five runs go side by side, the converter on every core and the four
# smaller ones on one to three more, so that the detector's long mismatch samples and crossings
# start at once and the smaller runs fill the cores that the converter's longest benches leave
# idle. On fewer cores they run one after another on every core, because five runs side by side
# there would stretch a bench's corner past its time limit. Each run's report is printed whole
# once all have ended, and any run that fails fails the target.
RUNS := build/runs
SIGNOFF_RUNS := cdc_core noowattcapsar_crossings noowattcapsar_mismatch noowattcapsar_low_supply noowattcapsar
CORES ?= $(shell nproc)
test: cosim core
	python3 -m pytest -q tests
	@echo "signoff/pending: not met or not built yet"
	@cat signoff/pending
	rm -rf $(RUNS)
	mkdir -p $(RUNS)
	if [ $(CORES) -ge 8 ]; then \
	  { signoff run -j 1 signoff/cdc_core.toml > $(RUNS)/cdc_core.log 2>&1; echo $$? > $(RUNS)/cdc_core.status; } & \
	  { signoff run -j 3 signoff/noowattcapsar_crossings.toml > $(RUNS)/noowattcapsar_crossings.log 2>&1; \
	    echo $$? > $(RUNS)/noowattcapsar_crossings.status; } & \
	  { signoff run -j 4 signoff/noowattcapsar_mismatch.toml > $(RUNS)/noowattcapsar_mismatch.log 2>&1; \
	    echo $$? > $(RUNS)/noowattcapsar_mismatch.status; } & \
	  { signoff run -j 1 signoff/noowattcapsar_low_supply.toml > $(RUNS)/noowattcapsar_low_supply.log 2>&1; \
	    echo $$? > $(RUNS)/noowattcapsar_low_supply.status; } & \
	  { signoff run $(CONFIG) > $(RUNS)/noowattcapsar.log 2>&1; echo $$? > $(RUNS)/noowattcapsar.status; } & \
	  wait; \
	else \
	  for run in $(SIGNOFF_RUNS); do \
	    signoff run -j $(CORES) signoff/$$run.toml > $(RUNS)/$$run.log 2>&1; echo $$? > $(RUNS)/$$run.status; \
	  done; \
	fi
	@status=0; for run in $(SIGNOFF_RUNS); do \
		echo "==== signoff run: $$run (exit $$(cat $(RUNS)/$$run.status))"; cat $(RUNS)/$$run.log; \
		test "$$(cat $(RUNS)/$$run.status)" = 0 || status=1; \
	done; exit $$status

cosim: $(COSIM_DIR)/sar_cosim.so

# vlnggen names its output after the first .v file and skips .sv files, so it is given
# links with a .v name and told with -sv to read them as SystemVerilog. Stale headers in
# its working folder can shadow generated ones, so the folder is emptied first.
# --x-initial-edge lets a deck that starts with rst_n low reset the controller at time 0.
# Without it Verilator sees no falling edge and the registers start at zero (DAC code 0).
# ngspice exits 0 even when Verilator fails, so the library itself is checked.
$(COSIM_DIR)/sar_cosim.so: $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/sar_cosim.sv $(COSIM_DIR)/sar_cosim.v
	ln -s ../../rtl/sar_controller.sv $(COSIM_DIR)/sar_controller.v
	cd $(COSIM_DIR) && ngspice -- vlnggen -sv --x-initial-edge --top-module sar_cosim \
		sar_cosim.v sar_controller.v < /dev/null > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -s $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

# latch-up and wide-metal spacing of the drawn core, by the project's own script
.PHONY: rules
rules:
	python3 scripts/rules.py build/core/cdc_core.gds cdc_core

# drawn core: layout, its picture, the two kit rules of the rules target, then the extracted
# netlist; signoff run on signoff/cdc_core.toml judges DRC, LVS and extraction.
# Magic exits 0 even when its script stops on an error, so the GDS is removed first and must
# be there again afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CORE_GDS := build/core/cdc_core.gds

.PHONY: core
core:
	mkdir -p build/core
	rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdc_core.tcl < /dev/null > build/core/magic.log 2>&1
	test -s $(CORE_GDS) || { cat build/core/magic.log; exit 1; }
	grep "^cdc_core:" build/core/magic.log
	$(PYTHON_EXE) layout/cdc_core_png.py $(CORE_GDS) doc/cdc_core.png 600
	$(MAKE) --no-print-directory rules
	signoff extract signoff/cdc_core.toml cdc_core

# controller logic, then flow
.PHONY: logic
logic:
	python3 benches/logic.py
	$(MAKE) --no-print-directory flow

# controller through OpenROAD
.PHONY: flow
flow:
	python3 benches/flow.py
