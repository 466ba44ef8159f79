PY      ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := power sparam bias det loops model
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all typical test unit signoff model sweeps plots loadpull layout straps vias fill-trial picture pins networks crossings stress rugged window clean
LOADPULL_JOBS ?= 4
all: typical

# The whole amplifier at typical, each bench on its own cores, then one line a row of signoff's
# tables: row, limit, figure, unit, corner and status.
typical: layout
	@mkdir -p build/typical
	@for b in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/pa.toml $$b --corner tt --out build/typical/$$b \
	    > build/typical/$$b.log 2>&1 & \
	done; wait
	@for b in $(BENCHES); do \
	  [ -f build/typical/$$b/spec/table.md ] || { cat build/typical/$$b.log; exit 1; }; \
	done
	@echo "pa28 at typical (tt, 2.5 V, 27 C), signoff sim, the drawn blocks extracted. signoff says"
	@echo "'on the schematic' because the networks around them (matches, coils) are schematics."
	@$(PY) benches/typical_table.py signoff/pa.toml $(foreach b,$(BENCHES),build/typical/$(b)/spec/table.md)

test: unit signoff

# The model alone in Icarus, with the typical corner's committed parameters.
model:
	@mkdir -p build/model
	iverilog -g2012 -I model -o build/model/pa_model_tb.vvp model/pa_model.sv model/pa_model_tb.sv
	vvp -n build/model/pa_model_tb.vvp +outdir=build/model
	$(PY) -m meas.linearity --sweep build/model/pa_model_sweep.txt \
	  --twotone build/model/pa_model_twotone.txt --rated 2

unit:
	@t0=$$(date +%s); $(PY) -m pytest -q tests; rc=$$?; \
	echo "step unit tests: $$(( $$(date +%s) - t0 )) s"; exit $$rc

# pa_core.gds is signed off and taped out as it is, fill exclusion included. Each drawn block also
# gets a LEF abstract, its schematic's ports as pins and all other metal as obstruction.
DRAWN := pa_core pa_det
layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/lef/%.lef)

build/gds/pa_core.gds: layout/pa_core.tcl layout/drawing.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@ build/layout/straps.txt build/layout/paths.txt
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl > build/layout/magic.log 2>&1
	$(PY) layout/extblock.py $@

build/gds/pa_det.gds: layout/pa_det.tcl layout/drawing.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_det.tcl > build/layout/pa_det.log 2>&1
	$(PY) layout/extblock.py $@

build/lef/%.lef: build/gds/%.gds cells/%.sp layout/lef.py
	rm -f $@
	$(PY) layout/lef.py $* $< $@

# The blocks' pins for the integrator, doc/pins.md, from the LEF abstracts.
pins: $(DRAWN:%=build/lef/%.lef)
	$(PY) layout/pins.py $^ --out doc/pins.md

# The kit's own metal filler on a copy of pa_core.gds in a temporary EdgeSeal frame (it fills only
# inside one), and the count of its pieces inside the block's NoMetFiller zone. Nothing of it is kept.
FILLER := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py
fill-trial: build/gds/pa_core.gds
	@mkdir -p build/fill
	$(PY) layout/fill_trial.py frame $< build/fill/framed.gds
	PDK=ihp-sg13g2 KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -n sg13g2 -zz -r $(FILLER) -rd output_file=build/fill/filled.gds -rd no_activ \
	  build/fill/framed.gds > build/fill/filler.log 2>&1 || { cat build/fill/filler.log; exit 1; }
	$(PY) layout/fill_trial.py count build/fill/filled.gds $<

# The strap .param lines of cells/pa28.sp, from the strap parts that make layout prints.
straps: build/gds/pa_core.gds
	$(PY) layout/straps.py build/layout/straps.txt --write cells/pa28.sp

# The cuts on the current table's paths, counted in pa_core.gds inside the boxes that make layout prints.
vias: build/gds/pa_core.gds
	$(PY) layout/vias.py build/layout/paths.txt $<

# The model's sweeps at tt, ss_hot and ff_cold against transistor check points, outside CI (about
# 30 minutes); writes the tables doc/sweeps_tables.md and the plots doc/sweeps_*.png, failed runs
# included. The findings in doc/sweeps.md are written by hand from them.
SWEEP_CORNERS ?= tt,ss_hot,ff_cold
SWEEP_JOBS ?= 4
sweeps: layout
	@mkdir -p build/sweeps
	@t0=$$(date +%s); \
	$(SIGNOFF) sim signoff/pa.toml model --corner $(SWEEP_CORNERS) -j 3 --out build/sweeps/model; \
	rc=$$?; echo $$(( $$(date +%s) - t0 )) > build/sweeps/model.seconds; \
	$(PY) model/sweeps.py --run build/sweeps/model --corners $(SWEEP_CORNERS) \
	  --jobs $(SWEEP_JOBS) --out build/sweeps/checks --model-seconds build/sweeps/model.seconds \
	  || exit 1; \
	exit $$rc

# The datasheet's plots, doc/ds_*.png, from the last whole sign-off run in build/signoff/pa.
plots:
	$(PY) doc/plots.py --run build/signoff/pa --out doc

# The datasheet's table of the networks around the drawn blocks, read from their cells.
networks:
	$(PY) doc/networks.py doc/networks.md

picture: build/gds/pa_core.gds build/gds/pa_det.gds
	klayout -zz -r layout/picture.py -rd gds=build/gds/pa_core.gds -rd png=doc/pa_core_layout.png
	klayout -zz -r layout/picture.py -rd gds=build/gds/pa_det.gds -rd png=doc/pa_det_layout.png \
	  -rd width=800 -rd ports=1

# signoff run whole on each configuration; its exit is 1 on SIGNOFF FAIL and 2 on ERROR.
signoff: layout
	@mkdir -p build
	@for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); t0=$$(date +%s); \
	  $(SIGNOFF) run $$c > build/signoff-$$n.log 2>&1; rc=$$?; \
	  cat build/signoff-$$n.log; \
	  echo "step signoff run $$c: $$(( $$(date +%s) - t0 )) s"; \
	  [ $$rc -eq 0 ] || exit $$rc; \
	  tail -n 1 build/signoff-$$n.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# Load-pull of the drawn core's extraction at 28 GHz, tt, 2 dBm available, through the real
# input match; writes doc/loadpull.md and doc/loadpull.png.
loadpull: layout
	$(SIGNOFF) extract signoff/pa_core.toml pa_core
	$(PY) meas/loadpull.py --core build/extracted/pa_core.spice --cells cells/coil_q15.sp \
	  --inmatch cells/pa_inmatch.sp --outmatch cells/pa_outmatch.sp --top cells/pa28.sp \
	  --corner tt --pav 2 --r 70:170:6 --x=-100:25:6 \
	  --jobs $(LOADPULL_JOBS) --out build/loadpull \
	  --table doc/loadpull.md --plot doc/loadpull.png

# Each block's shortest bench once at every crossing of the specification's ranges, outside CI;
# writes doc/crossings.md, failures included.
CROSSINGS ?= ss_cold_hv ff_hot_lv tt_rcw_hbtb tt_rcb_hbtw
CROSS_BENCHES ?= power sparam bias det
MAIN_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
crossings: layout
	@mkdir -p build/crossings
	@git describe --always --dirty > build/crossings/commit
	@for c in $(MAIN_CORNERS); do \
	  rm -f build/crossings/power.$$c.csv; \
	  $(SIGNOFF) sim signoff/pa.toml power --corner $$c --samples 0 \
	    > build/crossings/power.$$c.log 2>&1; \
	  cp build/signoff/pa.sim.power/spec/values.csv build/crossings/power.$$c.csv 2>/dev/null; \
	  echo "corner $$c, bench power: $$(tail -n 1 build/crossings/power.$$c.log)"; \
	done
	@for b in $(CROSS_BENCHES); do for c in $(CROSSINGS); do \
	  rm -f build/crossings/$$b.$$c.csv; \
	  $(SIGNOFF) sim signoff/crossings/pa_crossings.toml $$b --corner $$c --samples 0 \
	    > build/crossings/$$b.$$c.log 2>&1; \
	  cp build/signoff/pa_crossings.sim.$$b/spec/values.csv build/crossings/$$b.$$c.csv 2>/dev/null; \
	  echo "crossing $$c, bench $$b: $$(tail -n 1 build/crossings/$$b.$$c.log)"; \
	done; done
	$(PY) benches/crossings_table.py $(shell echo $(CROSSINGS) | tr ' ' ',') $(shell echo $(CROSS_BENCHES) | tr ' ' ',') \
	  $(shell echo $(MAIN_CORNERS) | tr ' ' ',')

# The ruggedness rating, outside CI: the rugged bench at every corner at once, 6 dBm available into
# the 3:1 mismatch at eight phases, supply 2.625 V (about 40 minutes on 5 cores); writes
# doc/rugged.md, failures included.
RUGGED_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
rugged: layout
	@rm -rf build/rugged; mkdir -p build/rugged
	@git describe --always --dirty > build/rugged/commit
	@t0=$$(date +%s); \
	$(SIGNOFF) sim signoff/stress/pa_rating.toml rugged --corner $(RUGGED_CORNERS) -j 5 \
	  --at vdd=2.625 --at pin_dbm=6 --out build/rugged/run > build/rugged/run.log 2>&1; \
	echo $$? > build/rugged/rc; echo $$(( $$(date +%s) - t0 )) > build/rugged/seconds
	$(PY) benches/rugged_table.py $(RUGGED_CORNERS)

# The rugged and pd-edge benches at ff_cold, outside CI (about 20 minutes); writes doc/stress.md,
# failures included.
STRESS_BENCHES ?= rugged pd_edge
stress: layout
	@mkdir -p build/stress
	@git describe --always --dirty > build/stress/commit
	@for b in $(STRESS_BENCHES); do \
	  rm -f build/stress/$$b.csv; \
	  t0=$$(date +%s); \
	  $(SIGNOFF) sim signoff/stress/pa_stress.toml $$b --corner ff_cold > build/stress/$$b.log 2>&1; \
	  echo $$(( $$(date +%s) - t0 )) > build/stress/$$b.seconds; \
	  cp build/signoff/pa_stress.sim.$$b/spec/values.csv build/stress/$$b.csv 2>/dev/null; \
	  echo "stress bench $$b: $$(tail -n 1 build/stress/$$b.log)"; \
	done
	$(PY) benches/stress_table.py $(shell echo $(STRESS_BENCHES) | tr ' ' ',')

# The highest output inside the model's Vce range at each corner, outside CI (about ten minutes a
# corner, two at a time); writes doc/window.md, failures included. A corner that stops with
# 'timestep too small' is run again with gear integration, and its first folder is kept as .trap.
WINDOW_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
WINDOW_JOBS ?= 2
WINDOW_CONFIG := signoff/window/pa_window.toml
window: layout
	@mkdir -p build/window
	@git describe --always --dirty > build/window/commit
	@$(MAKE) --no-print-directory -j$(WINDOW_JOBS) $(addprefix window-,$(WINDOW_CORNERS))
	$(PY) benches/window_table.py $(shell echo $(WINDOW_CORNERS) | tr ' ' ',')

window-%:
	@rm -rf build/window/$* build/window/$*.trap build/window/$*.seconds
	@t0=$$(date +%s); \
	$(SIGNOFF) sim $(WINDOW_CONFIG) window --corner $* --out build/window/$* \
	  > build/window/$*.log 2>&1; \
	if grep -qi 'timestep too small' build/window/$*/spec/window/$*/run.log 2>/dev/null; then \
	  mv build/window/$* build/window/$*.trap; \
	  $(SIGNOFF) sim $(WINDOW_CONFIG) window --corner $* -D method=gear --out build/window/$* \
	    > build/window/$*.log 2>&1; \
	fi; \
	echo $$(( $$(date +%s) - t0 )) > build/window/$*.seconds; \
	echo "window $*: $$(tail -n 1 build/window/$*.log)"

clean:
	rm -rf build

# Datasheet runs for the transceiver's integration, outside CI: every corner on the extracted core,
# two ngspice runs at a time. Each target rewrites doc/integration-runs.md from whatever runs
# build/datasheet holds, failures included; touchstone also writes doc/touchstone/pa28_CORNER.s2p.
.PHONY: touchstone harmonics pdtiming dettiming datasheet-runs
DS_CONFIG := signoff/datasheet/pa_datasheet.toml
DS_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
DS_JOBS ?= 2
DS_TABLE = $(PY) benches/integration_runs.py --corners $(shell echo $(DS_CORNERS) | tr ' ' ',')

touchstone: layout
	@$(MAKE) --no-print-directory ds-bench DS_BENCH=sparam
	$(DS_TABLE) --touchstone

harmonics: layout
	@$(MAKE) --no-print-directory ds-bench DS_BENCH=harmonics
	$(DS_TABLE)

pdtiming: layout
	@$(MAKE) --no-print-directory ds-bench DS_BENCH=pd_timing
	$(DS_TABLE)

dettiming: layout
	@$(MAKE) --no-print-directory ds-bench DS_BENCH=det_timing
	$(DS_TABLE)

datasheet-runs: layout
	@for b in sparam harmonics pd_timing det_timing; do \
	  $(MAKE) --no-print-directory ds-bench DS_BENCH=$$b; \
	done
	$(DS_TABLE) --touchstone

ds-bench:
	@mkdir -p build/datasheet/$(DS_BENCH)
	@git describe --always --dirty > build/datasheet/$(DS_BENCH)/commit
	@t0=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(DS_JOBS) $(addprefix ds/$(DS_BENCH)/,$(DS_CORNERS)); \
	echo $$(( $$(date +%s) - t0 )) > build/datasheet/$(DS_BENCH)/seconds

ds/%:
	@b=$(word 1,$(subst /, ,$*)); c=$(word 2,$(subst /, ,$*)); d=build/datasheet/$$b; \
	rm -rf $$d/$$c $$d/$$c.seconds; \
	t0=$$(date +%s); \
	$(SIGNOFF) sim $(DS_CONFIG) $$b --corner $$c --out $$d/$$c > $$d/$$c.log 2>&1; \
	echo $$(( $$(date +%s) - t0 )) > $$d/$$c.seconds; \
	echo "$$b $$c: $$(tail -n 1 $$d/$$c.log)"
