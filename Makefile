# chetrack: `make` locks the loop at the typical corner and plots it; `make test` builds
# everything from source and runs `signoff run` whole on each configuration in signoff/.
SHELL := /bin/bash
PY := build/venv/bin/python
PYTHON3 := $(firstword $(wildcard /usr/bin/python3) python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_TT := build/signoff/chetrack.sim.loop/spec/loop/tt

.PHONY: all venv logic measure loop-tt ring-tt inject-tt behav test clean

all: loop-tt

venv: $(PY)
$(PY): requirements.txt
	$(PYTHON3) -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the logic's own tests (Icarus), and the co-simulation build they share with the loop bench
logic:
	bash tests/logic/run.sh

# the measurement code's own tests (known answers, both orders, garbled input)
measure: venv
	$(PY) -m pytest -q tests/measure

# the main job: the whole transistor loop at tt, with its lock-transient plot
loop-tt: venv
	signoff sim signoff/chetrack.toml loop --corner tt
	$(PY) benches/plot_lock.py $(LOOP_TT) doc/plots/lock_transient.png

# a longer recorded run: the loop at tt with the issue's 64-cycle TEST window (CI uses 32)
loop-window64: venv
	set -o pipefail; CHETRACK_WIN32=2 signoff sim signoff/chetrack.toml loop --corner tt | tee build/loop-window64.log

ring-tt: venv
	signoff sim signoff/chetrack.toml ring --corner tt

inject-tt: venv
	signoff sim signoff/chetrack.toml inject --corner tt

# the behavioural loop that fixed the bench's timing, measures and lock criterion
behav: venv
	mkdir -p build/behav && cd build/behav && ../venv/bin/python ../../benches/loop_behav.py

test: venv logic measure
	@start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "---- signoff/pending (every figure not yet met, every part not yet built)"; \
	cat signoff/pending; \
	echo "wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
