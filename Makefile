# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the rail-to-rail buffer
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt:27:1.8 ss:-40:1.62 ss:85:1.62 ff:-40:1.98
KIT     := $(PDK_ROOT)/sky130A/libs.tech/combined
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all venv layout test signoff blocks clean

all: venv

# ============================================================================
# Python environment
# ============================================================================

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# ============================================================================
# Layout
# ============================================================================

layout: build/input_pairs.gds

build/input_pairs.gds: layout/input_pairs.tcl
	mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/input_pairs.tcl > build/input_pairs.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/input_pairs.log; exit 1; }

# ============================================================================
# Tests and sign-off
# ============================================================================

test: venv
	$(PY) -m pytest tests -q

signoff: venv layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	echo; echo "signoff/pending:"; sed 's/^/  /' signoff/pending; exit $$status

# ============================================================================
# Block checks outside sign-off
# ============================================================================
# The trim DAC alone over all codes at each corner, from a header written here.

blocks:
	mkdir -p build/blocks
	@for corner in $(CORNERS); do \
	  process=$${corner%%:*}; rest=$${corner#*:}; temp=$${rest%%:*}; supply=$${rest#*:}; \
	  { echo "* $$process $$temp C"; \
	    echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	    for part in parameters_fet_$$process parameters_res_nom parameters_cap_nom models_global \
	                models_fet models_resistors models_capacitors; do \
	      echo ".include $(KIT)/continuous/$$part.spice"; done; \
	    echo ".include $(KIT)/corners/$$process.spice"; \
	    echo ".include $(KIT)/corners/$$process/specialized_cells.spice"; \
	    echo ".temp $$temp"; } > build/blocks/header.spice; \
	  echo "== trim_dac $$process $$temp C $$supply V"; \
	  ngspice -b -D supply=$$supply benches/trim_dac_block.sp > build/blocks/trim_dac_$$process$$temp.log 2>&1 \
	    || { tail -20 build/blocks/trim_dac_$$process$$temp.log; exit 1; }; \
	  grep -E "^Failed checks" build/blocks/trim_dac_$$process$$temp.log; \
	done

clean:
	rm -rf build
