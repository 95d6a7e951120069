# PUNDEL: build, simulate, test

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= typ

.PHONY: all lines main test pytest signoff unitdelay vddsweep duty stepcheck crossed model-params clean clean-build
all: encoder

include mk/encoder.mk
include mk/layout.mk
include mk/flow.mk

# The line array netlist is generated; this rewrites it from the generator.
lines:
	$(PYTHON) scripts/gen_lines.py

# Main job: the whole converter at one corner, printing its output codes
main: encoder
	$(SIGNOFF) sim signoff/pundel.toml func --corner $(CORNER) --out build/main
	@grep -h "^conversion\|^code_errors\|^capture_margin\|^ring_\|^d_setup\|^d_hold\|^rng_recovery" build/main/spec/func/*/post.log

pytest: encoder
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; SIGNOFF FAIL or ERROR fails the target.
signoff: encoder layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q "^SIGNOFF \(PASS\|OPEN\)" || status=1; \
	done; exit $$status

test: pytest signoff

# Unit delay against VC at the three corners (the line's block run)
unitdelay:
	for corner in typ slow_cold fast_hot; do \
	  $(SIGNOFF) sim signoff/pundel.toml unitdelay --corner $$corner --out build/unitdelay/$$corner || exit 1; \
	  grep -A22 "^Index" build/unitdelay/$$corner/spec/unitdelay/*/run.log; \
	done

# Gain error against supply at typical, both ranges
vddsweep: encoder
	$(SIGNOFF) sim signoff/pundel.toml dnl50 dnl200 --corner typ --at vdd=1.08,1.2,1.32 --out build/vddsweep

# func at 45 % and 55 % clock duty at the three corners (no row uses them)
duty: encoder
	$(SIGNOFF) sim signoff/pundel.toml func45 func55 --corner typ,slow_cold,fast_hot -j $(JOBS) --out build/duty

# One deck at its own largest step against a 5 ps reference at typical:
#   make stepcheck BENCH=dnl50 STEP=20p
STEP_RUNS = build/steps/$(BENCH)
stepcheck: encoder
	test -n "$(BENCH)" -a -n "$(STEP)" || { echo "set BENCH and STEP" >&2; exit 1; }
	$(SIGNOFF) sim signoff/pundel.toml $(BENCH) --corner typ --at tmax=5p,$(STEP) --samples 0 -j 2 --out $(STEP_RUNS)
	$(PYTHON) -m pundel.stepcheck $(BENCH) $(STEP_RUNS)/spec/$(BENCH)/typ_tmax_5p $(STEP_RUNS)/spec/$(BENCH)/typ_tmax_$(STEP)

# The logic bench's copy of the model parameters, from the model bench at typical
model-params: encoder layout
	$(SIGNOFF) sim signoff/pundel.toml model --corner typ --out build/model-params
	{ echo "# Committed copy for the logic bench, made by make model-params from the model bench at typ"; \
	  cat build/model-params/spec/model/typ/pundel.params; } > tests/cases/model_typ.params

# Crossed corners, each block's shortest bench (never in CI), offset without mismatch for the converter core; the results are recorded in the README
# Parallel runs of make crossed and make duty
JOBS = 4
CROSSED = slow_hot,typ_hot_low,fast_hot_low,fast_cold_low,slow_cold_rbcs,fast_hot_rwcs,sf,fs
crossed: encoder layout
	$(SIGNOFF) sim signoff/crossed/pundel.toml startup loop frontend latch offset --corner $(CROSSED) --samples 0 -j $(JOBS) --out build/crossed/pundel
	$(SIGNOFF) sim signoff/crossed/pundel_lines.toml tapspacing --corner $(CROSSED) -j $(JOBS) --out build/crossed/pundel_lines

clean:
	rm -rf build

# Build outputs only; CI keeps its venv
clean-build:
	rm -rf build/encoder build/encoder_cosim.vvp build/pundel_encoder_cells.spice build/signoff build/main build/flow build/logic
