# noowattcapsar make targets

COSIM_DIR := build/cosim
COSIM_RTL := rtl/sar_cosim.sv rtl/sar_controller.sv

CONFIG := signoff/noowattcapsar.toml
CORNERS := tt ss_cold ff_hot

.PHONY: typ corners mc test cosim

# whole converter at the typical corner
typ: cosim
	signoff sim $(CONFIG) convert --corner tt

corners: cosim
	for corner in $(CORNERS); do signoff sim $(CONFIG) convert --corner $$corner || exit 1; done

# offset over the fixed-seed mismatch run of the offset row
mc: cosim
	signoff sim $(CONFIG) offset --corner tt

# the project's own tests, the list of what is not met or not built yet, then every sign-off check
test: cosim
	python3 -m pytest -q tests
	@echo "signoff/pending: not met or not built yet"
	@cat signoff/pending
	signoff run $(CONFIG)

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
