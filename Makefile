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
JOBS    ?= 2

# crossing corners of benches/crossings.toml and the benches run there
CROSSING_CORNERS := ss_cold_lowrc ss_hot_lowrc ff_hot_highrc ff_cold_highrc \
                    fs_hot_lowrc fs_hot_highrc sf_cold_highrc
CROSSING_BENCHES := ranges pairs follower headroom loop gm step trimrange quiescent startup

# corners and benches of the recorded datasheet figures in benches/recorded.toml
RECORDED_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
RECORDED_BENCHES := psrr noise slew

# loads of the loop margin sweep, and of the small step within it; the
# sweep has run folders of its own, apart from the plots' loop_load runs
LOAD_CORNERS := tt,ss_cold
LOADS        := 2p,4.7p,10p,22p,47p
STEP_LOADS   := 10p,22p
LOAD_RUNS    := build/signoff/load_sweep

# corners of the datasheet plots; WORST has the largest follower error of the
# five in both ranges in the last sign-off run
PLOT_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
WORST        := ff_hot
PLOT_RUNS    := build/signoff/recorded.sim

.PHONY: all venv layout test signoff blocks schematic-core crossings \
        recorded-figures thd-transistors load-sweep plots model model-plots datasheet-tables clean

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
# Behavioural model
# ============================================================================

model: build/railbuffer.osdi

build/railbuffer.osdi: model/railbuffer.va
	mkdir -p build
	openvaf $< -o $@

# ============================================================================
# Tests and sign-off
# ============================================================================

test: venv
	$(PY) -m pytest tests -q

signoff: venv layout model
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

# ============================================================================
# Recorded runs outside CI
# ============================================================================
# Each bench runs at every corner of its configuration, and every bench runs
# even after one misses a row. The log holds all figures, and the target
# fails if any bench failed. The crossings run without mismatch samples,
# which the rows at tt already cover.

schematic-core: venv
	mkdir -p build/runs
	@for bench in pairs_named headroom_core; do \
	  echo "== $$bench"; \
	  signoff sim -j $(JOBS) benches/schematic_core.toml $$bench; \
	  echo "exit $$?"; \
	done 2>&1 | tee build/runs/schematic_core.log; \
	! grep -q "^exit [^0]" build/runs/schematic_core.log

crossings: venv layout
	mkdir -p build/runs
	@corners=$$(echo $(CROSSING_CORNERS) | tr ' ' ','); \
	for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim -j $(JOBS) benches/crossings.toml $$bench --corner $$corners --samples 0; \
	  echo "exit $$?"; \
	done 2>&1 | tee build/runs/crossings.log; \
	! grep -q "^exit [^0]" build/runs/crossings.log

# Datasheet figures beyond the sign-off rows, in both ranges at every locked
# corner. THD on transistors has a target of its own.

recorded-figures: venv layout
	mkdir -p build/runs
	@for bench in $(RECORDED_BENCHES); do \
	  echo "== $$bench"; \
	  signoff sim -j $(JOBS) benches/recorded.toml $$bench --corner $(RECORDED_CORNERS) \
	    --at lowpower=0,1 --samples 0; \
	  echo "exit $$?"; \
	done 2>&1 | tee build/runs/recorded_figures.log; \
	! grep -q "^exit [^0]" build/runs/recorded_figures.log

thd-transistors: venv layout
	mkdir -p build/runs
	@{ echo "== thd"; \
	  signoff sim -j $(JOBS) benches/recorded.toml thd --corner $(RECORDED_CORNERS) \
	    --at lowpower=0,1 --samples 0; \
	  echo "exit $$?"; \
	} 2>&1 | tee build/runs/thd_transistors.log; \
	! grep -q "^exit [^0]" build/runs/thd_transistors.log

# Loop margins against load at 0.9 V and 0.15 V from each rail, and the
# overshoot of a 10 mV step at 0.9 V, in both ranges. loop_load is the loop
# bench without rows, so a margin below a row's limit at some load leaves
# the target passing.

load-sweep: venv layout
	mkdir -p build/runs
	@runs=$(LOAD_RUNS); \
	{ echo "== loop_load"; \
	  signoff sim -j $(JOBS) benches/recorded.toml loop_load --corner $(LOAD_CORNERS) \
	    --at cload=$(LOADS) --at lowpower=0,1 --at rail=0,1,2 --out $$runs.loop; \
	  echo "exit $$?"; \
	  echo "== small_step"; \
	  signoff sim -j $(JOBS) benches/recorded.toml small_step --corner $(LOAD_CORNERS) \
	    --at cload=$(STEP_LOADS) --at lowpower=0,1 --out $$runs.step; \
	  echo "exit $$?"; \
	  echo "== datasheet_load.rst"; \
	  $(PY) doc/load_sweep_table.py $$runs.loop/spec/loop_load $$runs.step/spec/small_step \
	    doc/datasheet_load.rst; \
	  echo "exit $$?"; \
	  echo "== load_margins.png"; \
	  $(PY) doc/plot_load_margins.py $$runs.loop/spec/loop_load doc/load_margins.png; \
	  echo "exit $$?"; \
	} 2>&1 | tee build/runs/load_sweep.log; \
	! grep -q "^exit [^0]" build/runs/load_sweep.log

# ============================================================================
# Datasheet plots
# ============================================================================
# The startup bench takes both ranges from its rows, so its run folders end
# in _lowpower_0 and _1, and the benches without rows take them from --at,
# which names the folders _lowpower_0.0 and _1.0. The loop is run as
# loop_load, because the gain margin rows of the loop bench miss at some
# corners and would fail the target.

plots: venv layout
	mkdir -p build/runs
	@runs=$(PLOT_RUNS); \
	{ echo "== wilson_sweep"; \
	  signoff sim -j $(JOBS) benches/recorded.toml wilson_sweep --corner $(PLOT_CORNERS) --at lowpower=0,1; \
	  echo "exit $$?"; \
	  echo "== loop_load"; \
	  signoff sim -j $(JOBS) benches/recorded.toml loop_load --corner $(PLOT_CORNERS) --at lowpower=0,1; \
	  echo "exit $$?"; \
	  echo "== follower_sweep"; \
	  signoff sim -j $(JOBS) benches/recorded.toml follower_sweep --corner tt,$(WORST) --at lowpower=0,1; \
	  echo "exit $$?"; \
	  echo "== startup"; \
	  signoff sim -j $(JOBS) benches/recorded.toml startup --corner tt --samples 0; \
	  echo "exit $$?"; \
	  echo "== wilson_rout.png"; \
	  $(PY) doc/plot_wilson_rout.py $$runs.wilson_sweep/spec/wilson_sweep/tt_lowpower_0.0/wilson_sweep.raw \
	    doc/wilson_rout.png; \
	  echo "exit $$?"; \
	  echo "== loop_gain.png"; \
	  $(PY) doc/plot_loop_gain.py $(foreach corner,tt $(WORST),$(foreach range,0 1, \
	    $$runs.loop_load/spec/loop_load/$(corner)_lowpower_$(range).0/loop.raw)) doc/loop_gain.png; \
	  echo "exit $$?"; \
	  echo "== follower_error.png"; \
	  $(PY) doc/plot_follower_error.py $(foreach corner,tt $(WORST),$(foreach range,0 1, \
	    $$runs.follower_sweep/spec/follower_sweep/$(corner)_lowpower_$(range).0/follower_sweep.raw)) \
	    doc/follower_error.png; \
	  echo "exit $$?"; \
	  echo "== branch_currents.png"; \
	  $(PY) doc/plot_branch_currents.py $(foreach range,0 1,$$runs.startup/spec/startup/tt_lowpower_$(range)/startup.raw) \
	    doc/branch_currents.png; \
	  echo "exit $$?"; \
	} 2>&1 | tee build/runs/plots.log; \
	! grep -q "^exit [^0]" build/runs/plots.log

# the model against the transistors at tt, both ranges
model-plots: venv layout model
	mkdir -p build/runs
	@runs=$(PLOT_RUNS); \
	{ echo "== model"; \
	  signoff sim -j $(JOBS) benches/recorded.toml model --corner tt; \
	  echo "exit $$?"; \
	  echo "== model_gm.png model_step.png"; \
	  $(PY) doc/plot_model.py $(foreach range,0 1,$$runs.model/spec/model/tt_lowpower_$(range)*) \
	    doc/model_gm.png doc/model_step.png; \
	  echo "exit $$?"; \
	} 2>&1 | tee build/runs/model_plots.log; \
	! grep -q "^exit [^0]" build/runs/model_plots.log

# datasheet tables from the last sign-off run of the buffer and the logs of
# the last recorded-figures and thd-transistors runs
datasheet-tables: venv
	$(PY) doc/datasheet_tables.py build/signoff/railbuffer doc \
	  build/runs/recorded_figures.log build/runs/thd_transistors.log

clean:
	rm -rf build
