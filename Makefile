PYTHON ?= python3
CONFIG := signoff/rxfe.toml
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
comma := ,
space := $(empty) $(empty)

.PHONY: setup gain check test signoff trim review pending

# SET-UP
setup:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest

# MAIN JOB
# The whole circuit at typical: trim search, then the 2 MHz product IF.
gain: setup
	signoff sim $(CONFIG) product_if --corner tt

# TESTS
check: setup test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# TRIM SEARCH
trim: setup
	@mkdir -p build
	signoff sim $(CONFIG) trim --corner $(subst $(space),$(comma),$(CORNERS)) --out build/trim > build/trim.log
	@sed -n 's/^trim \([a-z_]*\):.*\(trim_code=[0-9]*\).*/\1 \2/p' build/trim.log | tee build/trim.codes
	@test $$(wc -l < build/trim.codes) -eq $(words $(CORNERS)) || { echo "trim: a corner gave no code"; exit 1; }

# DESIGN REVIEW RUNS
review: setup
	signoff sim $(CONFIG) quad_lo --corner $(subst $(space),$(comma),$(CORNERS)) --out build/review/quad_lo
	signoff sim $(CONFIG) cg cg_small --corner tt,ss_cold --out build/review/gain
