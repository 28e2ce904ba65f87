# SOPAR: typical-corner characterization (make), the drawn core (make layout), sign-off with
# the tests (make test) and the datasheet's curves (make plots). Results go to build/.

BENCHES := drift wake ramp dip startup psrr loop chop chop_ramp chop_residual chop_loop
CONFIG  := signoff/sopar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CHAR    := build/char
PYTHON  ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CROSSINGS := benches/crossings.toml
CROSS     := build/crossings
CROSS_CORNERS := ff_low_supply ss_passives_low ff_passives_high
CODE_CORNERS  := tt_code0 tt_code31 ss_code0 ss_code31

CHOP_CROSS := build/chop-crossings
CHOP_CROSS_CORNERS := tt,ss,ff,sf,fs,ff_passives_high

PLOTS     := build/plots
YIELD     := build/yield
OFFSET    := build/offset
MATCHING  := build/matching
OFFSET_SAMPLES   := 100
MATCHING_SAMPLES := 200
JOBS      ?= 2
PLOT_RUNS := drift-tt drift-ss drift-ff drift-sf drift-fs wake-tt wake-ss wake-ff dip-ss dip-ff_passives_high psrr-tt loop-tt loop-ff noise-tt

.PHONY: all char layout layout-png test signoff pytest crossings chop-crossings offset matching yield plots plot-tools \
	datasheet-runs clean \
	$(BENCHES:%=char-%) $(PLOT_RUNS:%=plot-%)

all: char

# typical corner of every bench, printed as one table of figures and row verdicts
char: $(BENCHES:%=char-%)
	@printf '\nSOPAR at tt (3.0 V, 27 C), schematic, signoff sim into $(CHAR)/\n'
	@printf '%-8s %-22s %-18s %s\n' bench condition figure value
	@for b in $(BENCHES); do \
	  grep "^$$b tt[ :]" $(CHAR)/$$b.log | awk -v b=$$b '{ \
	    head = substr($$0, 1, index($$0, ": ") - 1); sub("^" b " tt *", "", head); \
	    if (head == "") head = "-"; \
	    n = split(substr($$0, index($$0, ": ") + 2), items, ", "); \
	    for (i = 1; i <= n; i++) { split(items[i], kv, "="); printf "%-8s %-22s %-18s %s\n", b, head, kv[1], kv[2] } }'; \
	done
	@printf '\nrows at tt:\n'
	@grep -h '^row ' $(addprefix $(CHAR)/,$(BENCHES:=.log))

$(BENCHES:%=char-%): char-%:
	@mkdir -p $(CHAR)
	@rm -rf $(CHAR)/$*
	@signoff sim $(CONFIG) $* --corner tt --out $(CHAR)/$* > $(CHAR)/$*.log 2>&1 || \
	  { cat $(CHAR)/$*.log; echo "bench $* failed at tt"; exit 1; }
	@grep -q "^$* tt[ :]" $(CHAR)/$*.log || { cat $(CHAR)/$*.log; echo "bench $* printed no figures"; exit 1; }

# the drawn core, from the kit's device generators; rebuilt every time, since it takes a second
layout:
	@mkdir -p build/layout
	@rm -f build/layout/sopar_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sopar_core.tcl < /dev/null > build/layout.log 2>&1 || \
	  { cat build/layout.log; exit 1; }
	@test -s build/layout/sopar_core.gds || { cat build/layout.log; echo "no GDS written"; exit 1; }

# picture of the drawn core for the documents, with KLayout's Python module
layout-png: layout
	$(PYTHON_EXE) layout/plot.py

# every configuration's sign-off (each one's last line is its verdict), then the tests of the
# measurement code
test: signoff pytest

signoff: layout
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# every bench at the crossings of the ranges, and the extreme codes; outside CI. A row missed
# here is a result to record (current_on is bounded at tt alone), while a run that gives no
# figure stops the target. The drift deck sweeps temperature itself, so it runs at 27 C.
crossings:
	@rm -rf $(CROSS) && mkdir -p $(CROSS)
	@for c in $(CROSS_CORNERS); do for b in $(BENCHES); do echo "$$b $$c"; done; done > $(CROSS)/runs; \
	for c in $(CODE_CORNERS); do echo "code $$c"; done >> $(CROSS)/runs; \
	while read b c; do \
	  at=""; [ $$b = drift ] && at="--at temp=27"; \
	  signoff sim $(CROSSINGS) $$b --corner $$c --samples 0 $$at --out $(CROSS)/$$b-$$c > $(CROSS)/$$b-$$c.log 2>&1; \
	  grep -E "^($$b $$c|row )" $(CROSS)/$$b-$$c.log; \
	  if ! grep -qE "^$$b $$c[ :].* = |^$$b $$c[^:]*: [a-z_0-9]+=" $(CROSS)/$$b-$$c.log || grep -q "not measured" $(CROSS)/$$b-$$c.log; then \
	    echo "bench $$b failed at $$c, see $(CROSS)/$$b-$$c.log"; fi; \
	done < $(CROSS)/runs | tee $(CROSS)/summary.txt; \
	! grep -q "^bench .* failed at" $(CROSS)/summary.txt

# the chopped mode's wake-up from EN and from the supply ramp at every corner, crossed with 2.4
# and 3.6 V and with -40 and 85 C; outside CI. A row missed here is a result to record, so the
# run is judged by its prints: each of the 24 runs of either bench must give its settling time.
# 48 runs took about 15 min with JOBS=8
chop-crossings: layout
	@rm -rf $(CHOP_CROSS) && mkdir -p build
	@signoff sim $(CONFIG) chop chop_ramp --corner $(CHOP_CROSS_CORNERS) --samples 0 --at vdd=2.4,3.6 \
	  --at temp=-40,85 -j $(JOBS) --out $(CHOP_CROSS) > build/chop-crossings.log 2>&1; \
	mkdir -p $(CHOP_CROSS); \
	grep -E "^chop(_ramp)? [a-z_]+ temp=" build/chop-crossings.log | tee $(CHOP_CROSS)/summary.txt; \
	test "$$(grep -cE '^chop [a-z_]+ temp=.*chop_wake_us=' $(CHOP_CROSS)/summary.txt)" = 24 && \
	test "$$(grep -cE '^chop_ramp [a-z_]+ temp=.*chop_wake_supply_us=' $(CHOP_CROSS)/summary.txt)" = 24 || \
	  { echo "a chopped crossing gave no settling time, see build/chop-crossings.log"; exit 1; }

# the op-amp's own offset over fixed-seed mismatch samples at tt, 3.0 V, 27 C, outside CI. A
# sample that misses the working-state row makes signoff sim exit 1; samples.py counts it as
# not converged, and fails only when a sample is not accounted for. 100 samples, each with a
# temperature sweep, take about 17 min with JOBS=2
offset: layout
	@rm -rf $(OFFSET) && mkdir -p build
	@signoff sim benches/offset.toml offset --corner tt --samples $(OFFSET_SAMPLES) -j $(JOBS) --out $(OFFSET) \
	  > build/offset.log 2>&1; \
	$(PYTHON) benches/samples.py offset $(OFFSET) --samples $(OFFSET_SAMPLES) --summary $(OFFSET)/summary.txt || \
	  { tail -5 build/offset.log; echo "offset run failed, see build/offset.log"; exit 1; }

# the drift bench over fixed-seed mismatch samples at tt and 3.0 V, outside CI; its first 50
# are drift_matching's. A sample over 60 ppm/C makes signoff sim exit 1, so the run is judged
# by samples.py, which fails unless every sample has its drift. 200 samples took 2 min 30 s
# with JOBS=8
matching: layout
	@rm -rf $(MATCHING) && mkdir -p build
	@signoff sim $(CONFIG) drift --corner tt --at temp=27 --at vdd=3.0 --samples $(MATCHING_SAMPLES) -j $(JOBS) \
	  --out $(MATCHING) > build/matching.log 2>&1; \
	$(PYTHON) benches/samples.py matching $(MATCHING) --samples $(MATCHING_SAMPLES) --summary $(MATCHING)/summary.txt || \
	  { tail -5 build/matching.log; echo "matching run failed, see build/matching.log"; exit 1; }

# trim yield of the model over 10,000 mismatch draws at tt, against the 50 transistor samples of
# drift_matching, with the core extracted and with its schematic (the two differ only in the order
# of the fixed-seed draws); the model takes its parameters from a model bench run made here and
# the op-amp's offset from make offset
yield: layout offset
	@rm -rf $(YIELD) && mkdir -p $(YIELD)
	@signoff sim $(CONFIG) model --corner tt --samples 0 --out $(YIELD)/model > $(YIELD)/model.log 2>&1 || \
	  { cat $(YIELD)/model.log; echo "model bench failed at tt"; exit 1; }
	@signoff sim $(CONFIG) drift --corner tt --at temp=27 --at vdd=3.0 -j $(JOBS) --out $(YIELD)/drift \
	  > $(YIELD)/drift.log 2>&1 || \
	  { cat $(YIELD)/drift.log; echo "drift bench failed at tt"; exit 1; }
	@signoff sim $(CONFIG) drift --corner tt --at temp=27 --at vdd=3.0 --schematic -j $(JOBS) --out $(YIELD)/drift-schematic \
	  > $(YIELD)/drift-schematic.log 2>&1 || \
	  { cat $(YIELD)/drift-schematic.log; echo "drift bench failed at tt on the schematic"; exit 1; }
	@$(PYTHON) model/yield.py $(YIELD)/model/spec/model/tt/model.json $(YIELD)/drift/spec/values.csv \
	  --schematic-samples $(YIELD)/drift-schematic/spec/values.csv --offset-run $(OFFSET) \
	  --offset-samples $(OFFSET_SAMPLES) --out $(YIELD) > $(YIELD)/summary.txt || \
	  { cat $(YIELD)/summary.txt; exit 1; }
	@cat $(YIELD)/summary.txt

# the output resistance, the 100 ns power-down and the supply monitor's threshold of the
# datasheet, at the five locked corners
DATASHEET_RUNS := $(foreach b,zout wake_short dip_threshold,$(foreach c,tt ss ff sf fs,$(b)-$(c)))

datasheet-runs: layout
	@mkdir -p build/datasheet
	@status=0; for run in $(DATASHEET_RUNS); do \
	  bench=$${run%-*}; corner=$${run##*-}; \
	  signoff sim benches/datasheet.toml $$bench --corner $$corner --samples 0 --out build/datasheet/$$run \
	    > build/datasheet/$$run.log 2>&1; \
	  grep -E "^$$bench $$corner[^:]*: [a-z_0-9]+=" build/datasheet/$$run.log || \
	    { echo "bench $$bench printed no figures at $$corner"; status=1; }; \
	done; exit $$status

# the datasheet's curves: one signoff sim a bench and corner, then doc/plots.py writes doc/*.png.
# The mismatch histogram reads the drift lists of make yield.
plots: yield plot-tools $(PLOT_RUNS:%=plot-%)
	$(PYTHON) doc/plots.py --runs $(PLOTS) --yield $(YIELD)

plot-tools:
	$(PYTHON) -m pip install --quiet matplotlib

# the drift deck trims at 27 C and sweeps temperature itself, so it runs once a corner, at 27 C
# and 3.0 V. A row missed at a corner that it does not bind (current_on at ff) makes signoff sim
# exit 1, so a run is judged by the figures that it printed, and doc/plots.py checks its data.
$(PLOT_RUNS:%=plot-%): plot-%:
	@mkdir -p $(PLOTS)
	@bench=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); \
	at=""; [ $$bench = drift ] && at="--at temp=27 --at vdd=3.0"; \
	signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 $$at --out $(PLOTS)/$* > $(PLOTS)/$*.log 2>&1; \
	grep -qE "^$$bench $$corner[^:]*: [a-z_0-9]+=" $(PLOTS)/$*.log || \
	  { cat $(PLOTS)/$*.log; echo "bench $$bench printed no figures at $$corner"; exit 1; }

clean:
	rm -rf build
