# Safvane: sizing tables, block benches, the loop and the checks

PYTHON ?= python3
NGSPICE ?= ngspice
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
BENCH_DECKS := $(wildcard benches/*.sp)

.PHONY: all tables layout layout-plot extracted benches plots loop loop-ss loop-ff logic flow sweeps line-ends crossings cold-start datasheet-figures test signoff check clean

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

# Datasheet plots and figures: the loop and model from the last `make signoff`, the line from `make sweeps`
plots:
	$(PYTHON) scripts/plots.py --loop build/signoff/safvane/spec/loop/tt \
	  --model build/signoff/safvane/spec/model/CORNER/command.log \
	  --bands build/sweeps/line-CORNER.log --mid build/sweeps/line-CORNER.log

datasheet-figures:
	$(PYTHON) scripts/datasheet_figures.py

# The transistor loop at one corner, printing its figures
loop: layout
	$(SIGNOFF) sim signoff/safvane.toml loop --corner tt

loop-ss: layout
	$(SIGNOFF) sim signoff/safvane.toml loop --corner ss

loop-ff: layout
	$(SIGNOFF) sim signoff/safvane.toml loop --corner ff

# Control logic bench, reset test and synthesis
logic:
	$(PYTHON) benches/logic/run.py

# Control logic through the stock OpenROAD flow, in build/flow/
flow:
	$(PYTHON) flow/run.py

# Sweeps too long for CI, one design run a stage and corner, each log kept in build/sweeps/
SWEEP_CORNERS ?= tt ss ff
SWEEP_STAGES ?= line lag drift model
sweeps: extracted
	@mkdir -p build/sweeps
	@for stage in $(SWEEP_STAGES); do for corner in $(SWEEP_CORNERS); do \
	  echo "== $$stage $$corner"; \
	  $(PYTHON) benches/mdll.py $$stage --corner $$corner --extracted delay_line --folder build/sweeps/$$stage-$$corner \
	    > build/sweeps/$$stage-$$corner.log 2>&1; echo "exit $$?" >> build/sweeps/$$stage-$$corner.log; \
	  tail -n 3 build/sweeps/$$stage-$$corner.log; \
	done; done

# Band set at both temperature ends and both supply ends of every process corner, extracted line
END_TEMPS ?= -40 125
END_SUPPLIES ?= 1.71 1.89
line-ends: extracted
	@mkdir -p build/sweeps
	@for corner in $(SWEEP_CORNERS); do for temp in $(END_TEMPS); do for vdd in $(END_SUPPLIES); do \
	  run=line-$$corner-t$$temp-v$$vdd; echo "== $$run"; \
	  $(PYTHON) benches/mdll.py line --part bands --corner $$corner --temp $$temp --vdd $$vdd --extracted delay_line \
	    --folder build/sweeps/$$run > build/sweeps/$$run.log 2>&1; echo "exit $$?" >> build/sweeps/$$run.log; \
	  tail -n 3 build/sweeps/$$run.log; \
	done; done; done

# Each block deck once at the crossings of process and temperature, and of devices and passives, extracted line
crossings: extracted
	$(PYTHON) scripts/crossings.py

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
