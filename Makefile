# chetrack: `make` locks the loop at the typical corner and plots it; `make test` builds
# everything from source and runs `signoff run` whole on each configuration in signoff/.
SHELL := /bin/bash
PY := build/venv/bin/python
PYTHON3 := $(firstword $(wildcard /usr/bin/python3) python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_TT := build/signoff/chetrack.sim.loop/spec/loop/tt

.PHONY: all venv logic regs measure model model-test loop-tt lock-full ring-tt inject-tt crossings fault-ring-check fault-model-check behav phase-noise cpu test clean

all: loop-tt

venv: $(PY)
$(PY): requirements.txt
	$(PYTHON3) -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the logic's own tests (Icarus), and the register header against the datasheet's register map
logic:
	bash tests/logic/run.sh
	$(PYTHON3) sw/gen_regs.py --check

# the C register header from the datasheet's register map
regs:
	$(PYTHON3) sw/gen_regs.py

# the measurement code's own tests (known answers, both orders, garbled input)
measure: venv
	$(PY) -m pytest -q tests/measure

# the C++ loop model around the Verilated logic (build/model/chetrack_model), and its own tests
model:
	$(MAKE) --no-print-directory -f model/Makefile model

model-test:
	$(MAKE) --no-print-directory -f model/Makefile model-test

# the main job: the whole transistor loop at tt, with its lock-transient plot. signoff sim exits
# non-zero while rows of the loop bench are not built; the lock rows must be met, and every other
# row that is not met must stand in signoff/pending.
loop-tt: venv
	mkdir -p build
	set -o pipefail; signoff sim signoff/chetrack.toml loop --corner tt | tee build/loop-tt.log || true
	$(PY) benches/main_job.py build/loop-tt.log signoff/pending
	$(PY) benches/plot_lock.py $(LOOP_TT) doc/plots/lock_transient.png

# the transistor lock run at every corner, one after the other, its figures kept in build/lock-full.log
lock-full: venv
	mkdir -p build; : > build/lock-full.log
	for corner in tt slow fast cold; do \
	  signoff sim signoff/chetrack.toml loop --corner $$corner > build/lock-$$corner.log; \
	  cat build/lock-$$corner.log >> build/lock-full.log; \
	  $(PY) benches/main_job.py build/lock-$$corner.log signoff/pending $$corner || exit 1; \
	done

ring-tt: venv
	signoff sim signoff/chetrack.toml ring --corner tt

inject-tt: venv
	signoff sim signoff/chetrack.toml inject --corner tt

# the jitter estimate's phase noise by source, from the model bench's run at tt (signoff sim
# signoff/chetrack.toml model --corner tt); JITTER_RUN names another run folder
JITTER_RUN ?= build/signoff/chetrack.sim.model/spec/model/tt
phase-noise: venv
	$(PY) benches/plot_phase_noise.py $(JITTER_RUN) doc/plots/phase_noise.png

# the shortest benches at the crossings of the specification's ranges, two runs at a time, outside
# CI; each run's output in build/crossings/BENCH-CORNER.log, its decks under build/crossings/BENCH/
CROSSINGS := slow_cold_high fast_hot_low slow_fast_passives fast_slow_passives
crossings: venv
	mkdir -p build/crossings
	for bench in ring inject loop; do for corner in $(CROSSINGS); do echo "$$bench $$corner"; done; done | \
	  xargs -P 2 -L 1 bash -c 'signoff sim signoff/crossings/chetrack_crossings.toml $$0 --corner $$1 \
	    --samples 0 --out build/crossings/$$0/$$1 > build/crossings/$$0-$$1.log 2>&1; true'
	@status=0; for bench in ring inject loop; do for corner in $(CROSSINGS); do \
	  log=build/crossings/$$bench-$$corner.log; \
	  cpu=$$(sed -n 's/^cpu_s = //p' build/crossings/$$bench/$$corner/spec/$$bench/$$corner/command.log 2>/dev/null | tail -n 1); \
	  echo "---- $$bench at $$corner, cpu_s $${cpu:-not printed}"; \
	  grep '^row ' $$log || { echo "no row printed: see $$log"; status=1; }; \
	  if grep '^row ' $$log | grep -qv '^row [a-z_0-9]*, met'; then status=1; fi; \
	done; done; exit $$status

# the cheap checks of the circuit faults (tests/faults/circuit_*.patch): one bench at tt alone,
# judged on one row as signoff prints it; the model bench runs its fit and calall alone
define row_check
	mkdir -p build
	$(3) signoff sim signoff/chetrack.toml $(1) --corner tt --samples 0 --out build/fault-$(1)-check \
	  > build/fault-$(1)-check.log 2>&1 || true
	@row=$$(sed -n 's/^row $(2), //p' build/fault-$(1)-check.log); \
	case "$$row" in \
	  met*) echo "$(2) at tt: $$row" ;; \
	  "") echo "$(2) at tt not printed: the $(1) bench did not run (build/fault-$(1)-check.log)"; exit 1 ;; \
	  *) echo "$(2) at tt missed: $$row"; exit 1 ;; \
	esac
endef

fault-ring-check: venv
	$(call row_check,ring,range_low)

fault-model-check: venv model
	$(call row_check,model,cal_time,MODEL_CALALL_ONLY=1)

# the behavioural loop that fixed the bench's timing, measures and lock criterion
behav: venv
	mkdir -p build/behav && cd build/behav && ../venv/bin/python ../../benches/loop_behav.py

test: venv logic measure model model-test
	@start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	$(MAKE) --no-print-directory cpu; \
	echo "---- signoff/pending (every figure not yet met, every part not yet built)"; \
	cat signoff/pending; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# CPU seconds of each bench at each corner and sample in the last whole run
cpu:
	@echo "---- CPU time by bench and corner (s)"
	@for log in build/signoff/chetrack/spec/*/*/command.log; do \
	  run=$${log#build/signoff/chetrack/spec/}; \
	  printf '%-28s %s\n' "$${run%/command.log}" "$$(sed -n 's/^cpu_s = //p' $$log | tail -n 1)"; \
	done
	@awk '/^cpu_s = /{s += $$3} END {printf "total %.0f s, %.1f core-minutes\n", s, s / 60}' \
	  build/signoff/chetrack/spec/*/*/command.log

clean:
	rm -rf build
