# pa28: 28 GHz class-AB cascode npn13G2 power amplifier on IHP SG13G2.
#   make            the whole amplifier at typical: power, S-parameters and bias, with figures
#   make test       what CI runs: the measurements' tests, then signoff run on each configuration
#   make loadpull   the load-pull sweep at the core's collector (doc/loadpull.md, doc/loadpull.png)
#   make layout     the drawn core, build/gds/pa_core.gds (Magic, then the EXTBlock fix)
#   make picture    doc/pa_core_layout.png from that GDS
#   make crossings  each block's shortest bench at the crossings, doc/crossings.md (outside CI)
PY      ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := power sparam bias det
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all typical test unit signoff loadpull layout picture crossings clean
LOADPULL_JOBS ?= 4
all: typical

typical:
	@for b in $(BENCHES); do $(SIGNOFF) sim signoff/pa.toml $$b --corner tt || exit 1; done

test: unit signoff

unit:
	@t0=$$(date +%s); $(PY) -m pytest -q tests; rc=$$?; \
	echo "step unit tests: $$(( $$(date +%s) - t0 )) s"; exit $$rc

layout: build/gds/pa_core.gds

build/gds/pa_core.gds: layout/pa_core.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pa_core.tcl > build/layout/magic.log 2>&1
	$(PY) layout/extblock.py $@

picture: build/gds/pa_core.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/pa_core_layout.png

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
crossings: layout
	@mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do for c in $(CROSSINGS); do \
	  rm -f build/crossings/$$b.$$c.csv; \
	  $(SIGNOFF) sim signoff/crossings/pa_crossings.toml $$b --corner $$c --samples 0 \
	    > build/crossings/$$b.$$c.log 2>&1; \
	  cp build/signoff/pa_crossings.sim.$$b/spec/values.csv build/crossings/$$b.$$c.csv 2>/dev/null; \
	  echo "crossing $$c, bench $$b: $$(tail -n 1 build/crossings/$$b.$$c.log)"; \
	done; done
	$(PY) benches/crossings_table.py $(shell echo $(CROSSINGS) | tr ' ' ',') $(shell echo $(CROSS_BENCHES) | tr ' ' ',')

clean:
	rm -rf build
