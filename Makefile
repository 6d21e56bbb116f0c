PYTHON ?= python3
CONFIG := signoff/rxfe.toml
CORNERS := tt ss_hot ss_cold ff_hot ff_cold
comma := ,
space := $(empty) $(empty)

.PHONY: setup gain check test signoff trim review pending times layout layout-png model

# SET-UP
setup:
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest matplotlib

# BEHAVIOURAL MODEL
# Built once, then run by the model benches at every corner.
MODEL_SOURCES := model/rxfe_model.sv model/rxfe_model_tb.sv

model: build/model/rxfe_model

build/model/rxfe_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -j 1 --Mdir build/model/obj --top-module rxfe_model_tb -o rxfe_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/rxfe_model $@

# MAIN JOB
# The whole circuit at typical: trim search, then the 2 MHz product IF, with
# the behavioural model beside it.
gain: setup layout model
	signoff sim $(CONFIG) product_if --corner tt

# TESTS
# The tests run beside sign-off, each target's output printed when it ends.
check: setup model
	@$(MAKE) --no-print-directory -j2 --output-sync=target test signoff
	@$(MAKE) --no-print-directory pending

test: model
	$(PYTHON) -m pytest -q tests

# The drawn core is simulated extracted in every bench, so its GDS comes first.
# The configurations run side by side, each into its own log, and the logs are
# printed once every run has ended. rxfe_core (DRC, LVS, extraction and one
# .ac bench) takes under a minute on two jobs. signoff reruns each planted
# fault's row at every corner after the rows, on its jobs shared out among
# the faults, so rxfe runs twice as many jobs as cores: its three faults then
# get five each, and the model fault's five model_iip3 runs go at once.
SIGNOFF_LOGS := build/signoff_logs
SIGNOFF_JOBS ?= $(shell echo $$(( 2 * $$(nproc) )))
SIGNOFF_JOBS_rxfe_core ?= 2

signoff: layout model
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@runs=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  case $$name in rxfe_core) jobs=$(SIGNOFF_JOBS_rxfe_core) ;; *) jobs=$(SIGNOFF_JOBS) ;; esac; \
	  signoff run $$config -j $$jobs > $(SIGNOFF_LOGS)/$$name.log 2>&1 & \
	  runs="$$runs $$!:$$name"; \
	done; \
	failed=""; \
	for run in $$runs; do wait $${run%%:*} || failed="$$failed $${run#*:}"; done; \
	for run in $$runs; do \
	  echo "== signoff run signoff/$${run#*:}.toml"; \
	  cat $(SIGNOFF_LOGS)/$${run#*:}.log; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff: failed on$$failed"; exit 1; fi

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Seconds of every bench at every corner in the last sign-off run.
times:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== $$name"; \
	  $(PYTHON) benches/runs.py times build/signoff/$$name || exit 1; \
	done

# TRIM SEARCH
# The code and the residual at the five corners and at the crossings of the
# specification's ranges (the passive ones from benches/crossings.toml).
trim: setup layout
	@rm -rf build/trim && mkdir -p build/trim
	signoff sim $(CONFIG) trim --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out build/trim/corners > build/trim/corners.log
	signoff sim $(CONFIG) trim --corner ff_hot --at vdd=1.62 --out build/trim/ff_hot_1v62 > build/trim/ff_hot_1v62.log
	signoff sim $(CONFIG) trim --corner ss_cold --at vdd=1.98 --out build/trim/ss_cold_1v98 > build/trim/ss_cold_1v98.log
	signoff sim $(CONFIG) trim --corner tt --at temp=-40,85 -j 2 --out build/trim/tt_temp > build/trim/tt_temp.log
	signoff sim benches/crossings.toml trim --corner ss_cold_rc_low,ff_hot_rc_high -j 2 --out build/trim/passives > build/trim/passives.log
	@grep -h '^trim ' build/trim/*.log | sed -n 's/^trim \([^:]*\):.*\(trim_code=[0-9]*\).*\(res_error_pct=[-0-9.e]*\).*/\1 \2 \3/p' | tee build/trim/codes.txt
	@test $$(wc -l < build/trim/codes.txt) -eq 11 || { echo "trim: a corner or crossing gave no code"; exit 1; }

# DESIGN REVIEW RUNS
# quad_lo probes the quad's device currents, which only the schematic keeps.
review: setup layout
	signoff sim $(CONFIG) quad_lo --schematic --corner $(subst $(space),$(comma),$(CORNERS)) --out build/review/quad_lo
	signoff sim $(CONFIG) cg cg_small --corner tt,ss_cold --out build/review/gain

# DRAWN CORE
layout:
	@mkdir -p build/layout
	@rm -f build/layout/rxfe_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rxfe_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/rxfe_core.gds || { tail -20 build/layout/magic.log; echo "layout: no GDS written"; exit 1; }

layout-png: layout
	klayout -zz -r layout/png.py

# MARGIN RECORDS
# Outside CI. stages and headroom probe device currents, so they run on the
# schematic. mismatch and crossings simulate what the configuration names, the
# extracted core from build/layout/rxfe_core.gds (make layout), unless
# SCHEMATIC=--schematic is given.
.PHONY: stages headroom mismatch crossings quad-compare bias-loop ref-noise
SCHEMATIC ?=
STAGE_CORNERS := tt ss_cold ff_hot
CROSSING_BENCHES := trim s11 idd pd enable cmfb_loop cg

stages: setup
	@mkdir -p build/stages
	signoff sim $(CONFIG) stages --schematic --corner $(subst $(space),$(comma),$(STAGE_CORNERS)) -j 3 --out build/stages/run > build/stages/run.log
	$(PYTHON) benches/stages.py table build/stages/run > build/stages/table.txt
	@cat build/stages/table.txt

headroom: setup
	@mkdir -p build/headroom
	signoff sim $(CONFIG) headroom --schematic --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out build/headroom/run > build/headroom/run.log
	signoff sim benches/crossings.toml headroom --schematic --corner ss_cold_rc_low,ff_hot_rc_high,ss_hot_rc_low -j 3 --out build/headroom/passives > build/headroom/passives.log
	signoff sim $(CONFIG) headroom --schematic --corner ff_hot --at vdd=1.62 --out build/headroom/ff_hot_1v62 > build/headroom/ff_hot_1v62.log
	signoff sim $(CONFIG) headroom --schematic --corner ss_cold --at vdd=1.98 --out build/headroom/ss_cold_1v98 > build/headroom/ss_cold_1v98.log
	@for run in run passives ff_hot_1v62 ss_cold_1v98; do \
	  $(PYTHON) benches/headroom.py table build/headroom/$$run > build/headroom/table_$$run.txt || exit 1; \
	done
	@cat build/headroom/table_*.txt

mismatch: setup layout
	@mkdir -p build/mismatch
	signoff sim $(CONFIG) idd $(SCHEMATIC) --corner tt --samples 30 -j 3 --out build/mismatch/run > build/mismatch/run.log
	$(PYTHON) benches/runs.py samples build/mismatch/run idd idd_ma if_offset_mv if_cm_v > build/mismatch/samples.txt
	@cat build/mismatch/samples.txt

# The passive crossings need corners of their own, in benches/crossings.toml.
# --samples 0 runs idd once, without its mismatch samples.
crossings: setup layout
	@mkdir -p build/crossings
	signoff sim $(CONFIG) $(CROSSING_BENCHES) $(SCHEMATIC) --corner ff_hot --at vdd=1.62 --samples 0 -j 3 --out build/crossings/ff_hot_1v62 > build/crossings/ff_hot_1v62.log
	signoff sim $(CONFIG) $(CROSSING_BENCHES) $(SCHEMATIC) --corner ss_cold --at vdd=1.98 --samples 0 -j 3 --out build/crossings/ss_cold_1v98 > build/crossings/ss_cold_1v98.log
	signoff sim $(CONFIG) $(CROSSING_BENCHES) $(SCHEMATIC) --corner tt --at temp=-40,85 --samples 0 -j 3 --out build/crossings/tt_temp > build/crossings/tt_temp.log
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) $(SCHEMATIC) --corner ss_cold_rc_low,ff_hot_rc_high,ss_hot_rc_low --samples 0 -j 3 --out build/crossings/passives > build/crossings/passives.log
	$(PYTHON) benches/runs.py table build/crossings/ff_hot_1v62 build/crossings/ss_cold_1v98 build/crossings/tt_temp build/crossings/passives > build/crossings/table.txt
	@cat build/crossings/table.txt

# The vb_r loop of rxfe_bias alone, at the corners and at the two supply
# crossings.
bias-loop: setup
	@mkdir -p build/bias_loop
	signoff sim $(CONFIG) bias_loop --schematic --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out build/bias_loop/corners > build/bias_loop/corners.log
	signoff sim $(CONFIG) bias_loop --schematic --corner ff_hot --at vdd=1.62 --out build/bias_loop/ff_hot_1v62 > build/bias_loop/ff_hot_1v62.log
	signoff sim $(CONFIG) bias_loop --schematic --corner ss_cold --at vdd=1.98 --out build/bias_loop/ss_cold_1v98 > build/bias_loop/ss_cold_1v98.log
	$(PYTHON) benches/runs.py table build/bias_loop/corners build/bias_loop/ff_hot_1v62 build/bias_loop/ss_cold_1v98 > build/bias_loop/table.txt
	@cat build/bias_loop/table.txt

# The quad's source nodes freed at twice the LO frequency, against the design:
# gain and transistor IIP3 at every corner, on a copy with
# benches/quad_free_sources.patch applied, and quad_lo on the schematic.
quad-compare: setup layout
	@rm -rf build/quad_compare && mkdir -p build/quad_compare/free/build
	cp -r circuits benches signoff layout build/quad_compare/free/
	cp -r build/layout build/quad_compare/free/build/
	cd build/quad_compare/free && patch -p1 < benches/quad_free_sources.patch
	signoff sim $(CONFIG) cg two_tone --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out build/quad_compare/design > build/quad_compare/design.log
	signoff sim $(CONFIG) quad_lo --schematic --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out build/quad_compare/design_quad_lo > build/quad_compare/design_quad_lo.log
	cd build/quad_compare/free && signoff sim $(CONFIG) cg two_tone --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out ../free_run > ../free.log
	cd build/quad_compare/free && signoff sim $(CONFIG) quad_lo --schematic --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out ../free_quad_lo > ../free_quad_lo.log
	@for v in design free; do echo "== $$v"; grep -h -E '^(cg|two_tone|quad_lo) ' build/quad_compare/$$v.log build/quad_compare/$${v}_quad_lo.log; done | tee build/quad_compare/table.txt

# The noise of xtres, the temperature reference's resistor, in the NF at tt:
# noise on the design and on a copy with benches/ref_resistor_noiseless.patch
# applied, and every device's share of the output noise on the design.
REF_NOISE := build/ref_noise

ref-noise: setup layout
	@rm -rf $(REF_NOISE) && mkdir -p $(REF_NOISE)/noiseless/build
	cp -r circuits benches signoff layout $(REF_NOISE)/noiseless/
	cp -r build/layout $(REF_NOISE)/noiseless/build/
	cd $(REF_NOISE)/noiseless && patch -p1 < benches/ref_resistor_noiseless.patch
	signoff sim $(CONFIG) noise --corner tt --out $(REF_NOISE)/design > $(REF_NOISE)/design.log
	cd $(REF_NOISE)/noiseless && signoff sim $(CONFIG) noise --corner tt --out ../noiseless_run > ../noiseless.log
	signoff sim $(CONFIG) noise_sources --corner tt --out $(REF_NOISE)/sources > $(REF_NOISE)/sources.log
	$(PYTHON) benches/runs.py compare tt noise.nf_db design=$(REF_NOISE)/design xtres_noiseless=$(REF_NOISE)/noiseless_run > $(REF_NOISE)/table.txt
	$(PYTHON) benches/runs.py table $(REF_NOISE)/sources >> $(REF_NOISE)/table.txt
	@cat $(REF_NOISE)/table.txt
	@echo "device shares: $(REF_NOISE)/sources/spec/noise_sources/tt/noise_sources.txt"

# RESISTIVE PATHS OF THE DRAWN CORE
# Outside CI, on build/layout/rxfe_core.gds as it stands. benches/rc.toml
# extracts the core with wire resistance into build/rc, so the capacitance-only
# netlist in build/extracted is left to sign-off. paths solves the supply,
# return and stack paths in seconds. rc also puts the in-finger gate resistance
# of the fingers listed in GATES into the netlist and compares noise, idd and cg
# with the capacitance-only benches, each at its nominal sample.
.PHONY: paths rc
GATES ?= build/layout/rxfe_core.gates
RC_CONFIG := benches/rc.toml
RC_CORNERS := tt ff_hot
RC_BENCHES := noise idd cg
RC_EXTRACT = test -s build/layout/rxfe_core.gds || { echo "no build/layout/rxfe_core.gds"; exit 1; }; \
	mkdir -p build/rc; rm -f build/rc/paths.txt build/rc/paths.status; \
	signoff extract $(RC_CONFIG) rxfe_core --to build/rc --out build/rc/extract > build/rc/extract.log || { tail -5 build/rc/extract.log; exit 1; }; \
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/paths.py build/rc/rxfe_core.spice > build/rc/paths.txt; echo $$? > build/rc/paths.status

paths:
	@$(RC_EXTRACT)
	@cat build/rc/paths.txt
	@test "$$(cat build/rc/paths.status)" = 0 || { echo "paths: a path is over its budget or was not solved"; exit 1; }

rc: setup
	@test -s $(GATES) || { echo "rc: no gates table $(GATES)"; exit 1; }
	@$(RC_EXTRACT)
	$(PYTHON) benches/gates.py $(GATES) > build/rc/gates.txt
	signoff sim $(RC_CONFIG) $(RC_BENCHES) -D gates=$(GATES) --corner $(subst $(space),$(comma),$(RC_CORNERS)) --samples 0 -j 2 --out build/rc/rc_run > build/rc/rc_run.log || echo "rc: signoff sim $(RC_CONFIG) exited non-zero, see build/rc/rc_run.log"
	signoff sim $(CONFIG) $(RC_BENCHES) --corner $(subst $(space),$(comma),$(RC_CORNERS)) --samples 0 -j 2 --out build/rc/c_run > build/rc/c_run.log || echo "rc: signoff sim $(CONFIG) exited non-zero, see build/rc/c_run.log"
	@$(PYTHON) benches/rc.py shifts build/rc/c_run build/rc/rc_run > build/rc/shifts.txt; echo $$? > build/rc/shifts.status
	@cat build/rc/gates.txt build/rc/paths.txt build/rc/shifts.txt
	@test "$$(cat build/rc/paths.status)" = 0 || { echo "rc: a path is over its budget or was not solved"; exit 1; }
	@test "$$(cat build/rc/shifts.status)" = 0 || { echo "rc: a shift is over its budget or was not measured"; exit 1; }

# DATASHEET PLOTS
# plots runs s11, trim and enable into build/plots/run unless PLOT_RUN names a
# signoff sim folder. gain_if and two_tone read build/sweeps, written by
# make gain-if and make two-tone-sweep, and fail until those files exist.
.PHONY: plots pins
PLOT_RUN ?=

plots: setup layout-png pins
	$(PYTHON) benches/plots.py $(if $(PLOT_RUN),--run $(PLOT_RUN))

pins: layout
	klayout -zz -r layout/pins.py

# DATASHEET TABLES
# The tables of doc/datasheet.md, from finished runs given as LABEL=FOLDER,
# each a folder that signoff run or signoff sim left (it holds spec/).
.PHONY: datasheet
DATASHEET_RUNS ?=

datasheet:
	$(if $(strip $(DATASHEET_RUNS)),,$(error datasheet: give DATASHEET_RUNS='LABEL=FOLDER ...'))
	$(PYTHON) benches/datasheet.py doc/datasheet.md $(DATASHEET_RUNS)

# LONG SWEEPS
# Outside CI, at typical unless named. Every sweep simulates the extracted core
# from build/layout/rxfe_core.gds, except two_tone_quad, which reads the quad's
# device currents and so needs the schematic. Each leaves its signoff sim
# folder and log in build/sweeps and its table in build/sweeps/NAME.csv.
.PHONY: step two-tone-sweep compression gain-if band nf-band
SWEEPS := build/sweeps
SWEEP_CONFIG := benches/sweeps.toml
SWEEP := $(PYTHON) benches/sweeps.py
TWO_TONE_CORNERS := tt ss_cold
COMPRESSION_CORNERS := tt ss_cold ff_hot
IF_POINTS := 0.5,1,2,5,10,15,20,25,30
BAND_POINTS := 2.402,2.442,2.48

step: setup layout
	@mkdir -p $(SWEEPS)
	signoff sim $(SWEEP_CONFIG) step --corner tt --out $(SWEEPS)/step > $(SWEEPS)/step.log
	$(SWEEP) collect $(SWEEPS)/step.csv $(SWEEPS)/step/spec/step/tt/sweep.csv
	@cat $(SWEEPS)/step.log $(SWEEPS)/step.csv

two-tone-sweep: setup layout
	@mkdir -p $(SWEEPS)
	signoff sim $(SWEEP_CONFIG) two_tone_sweep --corner $(subst $(space),$(comma),$(TWO_TONE_CORNERS)) -j 2 --out $(SWEEPS)/two_tone > $(SWEEPS)/two_tone.log
	signoff sim $(SWEEP_CONFIG) two_tone_quad --schematic --corner $(subst $(space),$(comma),$(TWO_TONE_CORNERS)) -j 2 --out $(SWEEPS)/two_tone_quad > $(SWEEPS)/two_tone_quad.log
	@for corner in $(TWO_TONE_CORNERS); do \
	  $(SWEEP) collect $(SWEEPS)/two_tone_$$corner.csv $(SWEEPS)/two_tone/spec/two_tone_sweep/$$corner/sweep.csv || exit 1; \
	  $(SWEEP) collect $(SWEEPS)/two_tone_quad_$$corner.csv $(SWEEPS)/two_tone_quad/spec/two_tone_quad/$$corner/sweep.csv || exit 1; \
	done
	$(PYTHON) benches/runs.py table $(SWEEPS)/two_tone $(SWEEPS)/two_tone_quad > $(SWEEPS)/two_tone.txt
	@cat $(SWEEPS)/two_tone.txt

compression: setup layout
	@mkdir -p $(SWEEPS)
	signoff sim $(SWEEP_CONFIG) compression --corner $(subst $(space),$(comma),$(COMPRESSION_CORNERS)) -j 3 --out $(SWEEPS)/compression > $(SWEEPS)/compression.log
	@for corner in $(COMPRESSION_CORNERS); do \
	  $(SWEEP) collect $(SWEEPS)/compression_$$corner.csv $(SWEEPS)/compression/spec/compression/$$corner/sweep.csv || exit 1; \
	done
	@cat $(SWEEPS)/compression.log

# One run an IF point. The record holds whole IF periods, so 0.5 MHz needs 2.1 us.
gain-if: setup layout
	@mkdir -p $(SWEEPS)
	signoff sim $(SWEEP_CONFIG) gain_if --corner tt --at if_mhz=$(IF_POINTS) -j 3 --out $(SWEEPS)/gain_if > $(SWEEPS)/gain_if.log
	$(SWEEP) collect $(SWEEPS)/gain_if.csv $(SWEEPS)/gain_if/spec/gain_if/*/sweep.csv
	@cat $(SWEEPS)/gain_if.csv

band: setup layout
	@mkdir -p $(SWEEPS)
	signoff sim $(SWEEP_CONFIG) band --corner tt --at rf_ghz=$(BAND_POINTS) -j 3 --out $(SWEEPS)/band > $(SWEEPS)/band.log
	$(SWEEP) collect $(SWEEPS)/band.csv $(SWEEPS)/band/spec/band/*/sweep.csv
	@cat $(SWEEPS)/band.csv

# .noise is cheap, so every corner runs; nf_band.csv holds tt.
nf-band: setup layout
	@mkdir -p $(SWEEPS)
	signoff sim $(SWEEP_CONFIG) nf_band --corner $(subst $(space),$(comma),$(CORNERS)) -j 3 --out $(SWEEPS)/nf_band > $(SWEEPS)/nf_band.log
	$(SWEEP) collect $(SWEEPS)/nf_band.csv $(SWEEPS)/nf_band/spec/nf_band/tt/sweep.csv
	@for corner in $(CORNERS); do \
	  $(SWEEP) collect $(SWEEPS)/nf_band_$$corner.csv $(SWEEPS)/nf_band/spec/nf_band/$$corner/sweep.csv || exit 1; \
	done
	@cat $(SWEEPS)/nf_band.log
