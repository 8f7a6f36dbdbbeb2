# PAVDO build and checks. `make sim` runs the regulator at typical, `make check` is what CI runs.

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/pavdo.toml
BUILD    := build
COSIM    := $(BUILD)/controller_cosim.so
RTL      := rtl/controller.sv
REGULATOR_BENCHES := steady load_range load_step psrr startup quiescent

.PHONY: all cosim sim test loop-model lock signoff pending check clean

all: cosim

# Controller library for ngspice's d_cosim. vlnggen names it after the first .v file and
# exits quietly on some errors, so the library's presence is checked.
$(COSIM): rtl/controller_cosim.v $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen ../../rtl/controller_cosim.v ../../$(RTL) > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/controller_cosim.so || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(BUILD)/cosim/controller_cosim.so $@

cosim: $(COSIM)

sim: $(COSIM)
	@for bench in $(REGULATOR_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt > $(BUILD)/sim.$$bench.log 2>&1 & \
	done; wait; \
	status=0; for bench in $(REGULATOR_BENCHES); do \
		grep -q "^$$bench tt:" $(BUILD)/sim.$$bench.log || status=1; \
		grep "^$$bench tt:" $(BUILD)/sim.$$bench.log || { echo "$$bench failed:"; tail -5 $(BUILD)/sim.$$bench.log; }; \
	done; exit $$status

test:
	verilator --lint-only -Wall $(RTL)
	$(PYTHON) -m pytest -q tests

loop-model:
	$(PYTHON) model/sweep.py --jobs 4 --out doc/loop_model_table.rst

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: $(COSIM)
	@status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: $(COSIM)
	$(MAKE) test
	$(MAKE) pending
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
