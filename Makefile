# PAVDO build and checks. `make sim` runs the regulator at typical, `make check` is what CI runs.

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/pavdo.toml
BUILD    := build
COSIM    := $(BUILD)/controller_cosim.so
RTL      := rtl/controller.sv
REGULATOR_BENCHES := steady load_range load_step psrr startup quiescent late_reference
LAYOUT_CELLS := comparator sr_latch dither_cell
LAYOUTS  := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all cosim layout pictures sim test loop-model model datasheet plotting crossings review-cases lock signoff pending check clean

all: cosim layout

# Controller library for ngspice's d_cosim. vlnggen names it after the first .v file and
# exits quietly on some errors, so the library's presence is checked.
$(COSIM): rtl/controller_cosim.v $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen ../../rtl/controller_cosim.v ../../$(RTL) > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/controller_cosim.so || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(BUILD)/cosim/controller_cosim.so $@

cosim: $(COSIM)

# Drawn cells, one KLayout script each
$(BUILD)/layout/%.gds: layout/%.py
	mkdir -p $(BUILD)/layout
	$(KLAYOUT) -r $< -rd output=$@ > $(BUILD)/layout/$*.log 2>&1 || { cat $(BUILD)/layout/$*.log; exit 1; }
	test -f $@ || { cat $(BUILD)/layout/$*.log; exit 1; }

layout: $(LAYOUTS)

# Layout pictures for the datasheet, committed
doc/layout_%.png: $(BUILD)/layout/%.gds layout/picture.py
	$(KLAYOUT) -r layout/picture.py -rd input=$< -rd output=$@

pictures: $(LAYOUT_CELLS:%=doc/layout_%.png)

# Regulator at typical, nominal runs only (no mismatch samples, psrr at 1 MHz alone). Each bench
# is its own signoff sim on one core, all side by side, and its screen output is kept as
# SIM_FOLDER/BENCH.log. SIM_AT_BENCH holds a bench's own --at.
SIM_FOLDER := $(BUILD)/sim
SIM_AT_psrr := --at fin=1e6

sim: $(COSIM) $(LAYOUTS)
	@rm -rf $(SIM_FOLDER) && mkdir -p $(SIM_FOLDER)
	@echo "sim: $(REGULATOR_BENCHES) at tt, into $(SIM_FOLDER)"
	@$(foreach bench,$(REGULATOR_BENCHES),{ $(SIGNOFF) sim $(CONFIG) $(bench) --corner tt --samples 0 $(SIM_AT_$(bench)) -j 1 \
		--out $(SIM_FOLDER)/$(bench) > $(SIM_FOLDER)/$(bench).log 2>&1; echo $$? > $(SIM_FOLDER)/$(bench).status; } & ) wait
	@$(MAKE) --no-print-directory sim-figures

# A bench has run when signoff printed its figures and gave each of its rows a value, met or
# not. signoff's spec/values.csv and table.md hold the rows' values only, so the figures are read
# from the screen output, and a line of any other form (a failed run, a figure with no value)
# fails. signoff sim exits 1 for a missed row as well as for a failed run, so 1 is accepted here.
SIM_FIGURE := [a-z_][a-z0-9_]*=[-+]?[0-9.]+(e[-+]?[0-9]+)?

.PHONY: sim-figures
sim-figures:
	@status=0; for bench in $(REGULATOR_BENCHES); do \
		log=$(SIM_FOLDER)/$$bench.log; table=$(SIM_FOLDER)/$$bench/spec/table.md; \
		exit_code=$$(cat $(SIM_FOLDER)/$$bench.status 2>/dev/null); \
		label="^$$bench tt( [^:]*)?: "; \
		if [ -z "$$exit_code" ]; then problem="signoff sim left no exit status"; \
		elif [ "$$exit_code" != 0 ] && [ "$$exit_code" != 1 ]; then problem="signoff sim exited with $$exit_code"; \
		elif ! grep -Eqs "$$label" $$log; then problem="no figures were printed"; \
		elif grep -E "$$label" $$log | grep -Evq "$$label$(SIM_FIGURE)(, $(SIM_FIGURE))*( and [0-9]+ more)?\$$"; then \
			problem="a run failed or a figure has no value"; \
		elif [ ! -f $$table ]; then problem="signoff wrote no $$table"; \
		elif grep -q "| not measured" $$table; then problem="a row of the bench got no value"; \
		else problem=""; fi; \
		if [ -z "$$problem" ]; then grep -E "$$label" $$log; \
		else echo "$$bench did not run: $$problem"; tail -20 $$log 2>/dev/null; status=1; fi; \
	done; \
	[ $$status = 0 ] && echo "sim: every bench ran; rows are judged by make check, runs in $(SIM_FOLDER)"; \
	exit $$status

# matplotlib for the datasheet's plots, kept in build/ rather than in the system
PLOTTING := $(BUILD)/python/matplotlib

$(PLOTTING):
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --target $(BUILD)/python matplotlib

plotting: $(PLOTTING)

test: $(PLOTTING)
	verilator --lint-only -Wall $(RTL)
	PYTHONPATH=$(BUILD)/python $(PYTHON) -m pytest -q tests

loop-model:
	$(PYTHON) model/sweep.py --jobs 6 --out doc/loop_model_table.rst

# Real-number model at every corner, each fitted to block simulations of its own corner
model: $(COSIM) $(LAYOUTS)
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out $(BUILD)/model

# Datasheet table and plots from a whole sign-off run (`make check` leaves build/signoff/pavdo)
RUN ?= $(BUILD)/signoff/pavdo
RUN_NAME ?= signoff run signoff/pavdo.toml in $(RUN)

datasheet: $(PLOTTING)
	PYTHONPATH=$(BUILD)/python $(PYTHON) tools/datasheet.py --run $(RUN) --name "$(RUN_NAME)" --out doc

# Block benches once at the crossings that CI leaves out; doc/crossings.md is committed
CROSSINGS := ss_cold_1v3,ff_hot_1v1,ff_hot_1v3,ff_wcs,ss_bcs
CROSSING_BENCHES := switch_iv divider comparator_threshold comparator_decision clock_buffer

crossings: $(COSIM) $(LAYOUTS)
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 \
		--out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1 || true
	@# A missed row exits non-zero and belongs in the table; a run that wrote no table is a failure.
	test -s $(BUILD)/crossings/spec/table.md || { tail -20 $(BUILD)/crossings.log; exit 1; }
	{ echo "# Crossings"; echo; \
	  echo "Generated by \`make crossings\` from \`signoff sim benches/crossings.toml\` on the extracted drawn cells"; \
	  echo "and the schematics of the others. Each row of the regulator's block benches, at the corners $(CROSSINGS)."; \
	  echo; echo "## Worst case of each row"; echo; cat $(BUILD)/crossings/spec/table.md; \
	  echo; echo "## Every figure"; echo; \
	  sed -n '1s/^/| /;1s/,/ | /g;1s/$$/ |/;1p' $(BUILD)/crossings/spec/values.csv; echo "|---|---|---|---|---|"; \
	  sed -n '2,$$s/^/| /;2,$$s/,/ | /g;2,$$s/$$/ |/;2,$$p' $(BUILD)/crossings/spec/values.csv; } > doc/crossings.md

# Transistor runs of the design review's loop cases, outside CI
review-cases: $(COSIM) $(LAYOUTS)
	$(SIGNOFF) sim benches/review.toml review_r7 review_r8 review_r13 --corner ff_cold --samples 0 -j 3 \
		--out $(BUILD)/review/ff_cold > $(BUILD)/review_ff_cold.log 2>&1 || true
	$(SIGNOFF) sim benches/review.toml review_r9 --corner tt --samples 0 -j 1 \
		--out $(BUILD)/review/tt > $(BUILD)/review_tt.log 2>&1 || true
	@# The cases print figures with no row of their own; a case that printed none has failed.
	@status=0; for case in review_r7 review_r8 review_r13 review_r9; do \
		grep -h "^$$case " $(BUILD)/review_ff_cold.log $(BUILD)/review_tt.log || { echo "$$case failed"; status=1; }; \
	done; exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# The configurations run side by side, since the drawn cells' checks are short beside the
# regulator's; each log is printed whole once all have ended.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

signoff: $(COSIM) $(LAYOUTS)
	@mkdir -p $(BUILD)/logs
	@for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		{ $(SIGNOFF) run $$config > $(BUILD)/logs/signoff.$$name.log 2>&1; \
		  echo $$? > $(BUILD)/logs/signoff.$$name.status; } & \
	done; wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== $(SIGNOFF) run $$config"; cat $(BUILD)/logs/signoff.$$name.log; \
		[ "$$(cat $(BUILD)/logs/signoff.$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

check: $(COSIM) $(LAYOUTS)
	$(MAKE) test
	$(MAKE) pending
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
