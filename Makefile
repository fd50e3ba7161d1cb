# Hatpulse -- IR-UWB impulse transmitter hard macro on IHP SG13G2.
# `make signoff` is the main job; `make check` is what CI runs.

PYTHON ?= python3
PYTHON_EXE ?= python3
# every configuration in signoff/ (the limits files are included by them, not run)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff signoff-all stim stim-check psd-r1-timed gds pex crossings clean

all: check

## tests of the project's own code (PSD tool, func measure, stimulus generator), then every
## sign-off configuration; signoff/pending lists what is still open
check: test signoff-all

test: stim-check
	$(PYTHON) -m pytest -q tests

signoff-all: pex
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

## the main job: the whole sign-off of the macro
signoff: pex
	signoff run signoff/hatpulse.toml

## stimulus patterns (generated files, committed)
stim:
	$(PYTHON) bench/stim/gen_patterns.py

stim-check:
	$(PYTHON) bench/stim/gen_patterns.py --check

## one range-1 psd run at tt, timed (F7); the time goes into doc/design-notes.md by hand
psd-r1-timed:
	/usr/bin/time -f "psd range 1 tt: %e s wall" signoff sim signoff/hatpulse.toml psd --corner tt --at rng=1

## each block's shortest bench at the crossed corners, once, outside CI; figures go into
## doc/design-notes.md by hand
crossings: pex
	signoff run signoff/sweeps/crossings.toml

## the core's layout, build/gds/hp_core.gds, drawn from the kit's PCells ($PYTHON_EXE has klayout).
## The kit's PCell library writes and deletes a preprocessed module under the temp folder by a
## fixed name, so two layouts drawn at once (the faults' builds) break each other: each draw gets
## its own TMPDIR.
gds:
	@tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/hp_core.py; rc=$$?; rm -rf $$tmp; exit $$rc

## the core's extraction as the benches run it: signoff's extraction of the drawn core, with
## parallel identical MOS fingers merged and the estimated resistance of the discharge loop and
## the decap paths added as lumped resistors (build/pex/hp_core.spice). signoff/hp_core.toml names
## that file as the core's extraction, so the extraction here clears pex to get Magic's alone.
pex: gds
	signoff extract signoff/hp_core.toml hp_core -D pex=
	@mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py build/extracted/hp_core.spice build/pex/hp_core.merged.spice
	$(PYTHON) layout/loop_resistors.py build/pex/hp_core.merged.spice build/pex/hp_core.spice

clean:
	rm -rf build .pytest_cache
