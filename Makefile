# Safvane: sizing tables, block benches, the loop and the checks

PYTHON ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff
# The kit, where the environment does not name it already
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
BENCH_DECKS := $(wildcard benches/*.sp)

.PHONY: all tables layout layout-plot extracted benches plots loop loop-ss loop-ff logic flow sweeps line-ends offset-samples line-top-samples crossings inj-phase cold-start datasheet-figures test signoff check clean

all: check

# Device tables the sizing comments quote
tables:
	$(PYTHON) sizing/device_tables.py

# Drawn delay line, and its picture for the docs
layout:
	$(PYTHON) layout/delay_line.py

layout-plot: layout
	$${PYTHON_EXE:-$(PYTHON)} scripts/layout_plot.py

# The drawn line's extracted netlist, for design runs with --extracted delay_line
extracted: layout
	$(SIGNOFF) extract signoff/line.toml delay_line

# Block benches at the typical corner, by hand
benches: $(BENCH_DECKS:benches/%.sp=build/benches/%.log)

build/benches/%.log: benches/%.sp spice/*.spice
	@mkdir -p $(dir $@)
	$(NGSPICE) -b $< > $@ 2>&1
	@grep -E '^[a-z_0-9]+ *= ' $@ || true

# Datasheet plots and figures from the last `make signoff`
plots:
	$(PYTHON) scripts/plots.py --loop build/signoff/safvane/spec/loop/tt \
	  --model build/signoff/safvane/spec/model/CORNER/command.log \
	  --bands build/signoff/safvane/spec/line/CORNER/command.log --mid build/signoff/safvane/spec/line/CORNER/command.log \
	  --phase-noise build/signoff/safvane/spec/model/CORNER/phase_noise.csv

datasheet-figures:
	$(PYTHON) scripts/datasheet_figures.py

# The transistor loop at one corner on the extracted line, as a design run that prints its figures and leaves
# judging them to `make check`; decks and logs in build/loop_CORNER/
loop: extracted
	$(PYTHON) benches/mdll.py loop --corner tt --extracted delay_line --folder build/loop_tt

loop-ss: extracted
	$(PYTHON) benches/mdll.py loop --corner ss --extracted delay_line --folder build/loop_ss

loop-ff: extracted
	$(PYTHON) benches/mdll.py loop --corner ff --extracted delay_line --folder build/loop_ff

# Control logic bench, reset test and synthesis
logic:
	$(PYTHON) benches/logic/run.py

# Control logic through the stock OpenROAD flow, in build/flow/
flow:
	$(PYTHON) flow/run.py

# Sweeps too long for CI on the extracted line: logs in build/sweeps/, records in doc/sweeps/
SWEEP_JOBS ?= 3
sweeps: extracted
	$(PYTHON) scripts/sweeps.py run long --jobs $(SWEEP_JOBS)

# Band set at both temperature ends and both supply ends of every process corner
line-ends: extracted
	$(PYTHON) scripts/sweeps.py run ends --jobs $(SWEEP_JOBS)

# Bench offset in mismatch samples 1 to 30 at tt, extracted line, recorded in doc/sweeps/offset_samples.rst.
# Two samples run at once, each with one ngspice run at a time, to stay on two cores.
OFFSET_LAST ?= 30
OFFSET_JOBS ?= 2
offset-samples: extracted
	$(PYTHON) scripts/offset_samples.py run --first 1 --last $(OFFSET_LAST) --jobs $(OFFSET_JOBS) --spice-jobs 1

# Bench line_top in mismatch samples 1 to 30 at ss, extracted line, recorded in doc/sweeps/line_top.rst
LINE_TOP_LAST ?= 30
LINE_TOP_JOBS ?= 2
line-top-samples: extracted
	$(PYTHON) scripts/line_top_samples.py run --first 1 --last $(LINE_TOP_LAST) --jobs $(LINE_TOP_JOBS) --spice-jobs 1

# Each block deck once at the crossings of process and temperature, and of devices and passives, extracted line
crossings: extracted
	$(PYTHON) scripts/crossings.py

# The hand-over to injection with INJ_EN at eight phases of FB at ss and ff, extracted line, in doc/sweeps/inj_phase.rst
inj-phase: extracted
	$(PYTHON) scripts/inj_phase.py

# Cold start of the whole transistor loop at tt with the logic acting in d_cosim, 9 µs simulated (hours).
# The record is written from the run's log whatever the run's outcome, and the target then fails with the run.
cold-start: extracted
	@mkdir -p build/cold_start doc/sweeps
	@$(PYTHON) benches/cold_start.py run --corner tt --folder build/cold_start/tt > build/cold_start/tt.log 2>&1; \
	  echo "exit $$?" >> build/cold_start/tt.log
	$(PYTHON) benches/cold_start.py record build/cold_start/tt.log doc/sweeps/cold_start_tt.rst
	@grep -E '^[a-z_0-9]+ = |^cold_start: |^exit ' build/cold_start/tt.log
	@exit $$(sed -n 's/^exit //p' build/cold_start/tt.log | tail -n 1)

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration, whole; OPEN and PASS exit 0, FAIL and ERROR do not
signoff: layout
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit $$?; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build spec
