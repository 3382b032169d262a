CONFIG  := signoff/tabby_quad.toml
CORE    := signoff/tq_core.toml
WIDE_CONFIG := signoff/tq_wide.toml
WIDE    := sweeps/wide.toml
BENCH   ?= osc
CORNER  ?= tt
PYTHON  ?= python3

# process letters to the configuration's corners
corner_tt := tt
corner_ss := slow_cold
corner_ff := fast_hot
corner_slow_cold := slow_cold
corner_fast_hot := fast_hot
SIMCORNER = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))
AT = $(strip $(if $(TEMP),temp=$(TEMP)) $(if $(VDD),vdd=$(VDD)))
ATFLAG = $(foreach setting,$(AT),--at $(setting))

MAGIC   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS    := build/layout/tq_core.gds
EXTRACTED := build/extracted/tq_core.annotated.spice

.PHONY: all gds extracted hints bench trim model noise datasheet test pytest signoff layout clean

# One signoff sim call of the configuration $(1) for each quoted run in the variable
# $(3), "NAME BENCH... OPTIONS", into build/$(2)/NAME and build/$(2)/NAME.txt, timed.
# A missed row or a failed run adds NAME to $$failed and the other runs still go on,
# so the recipe that calls it decides at the end.
define sweep_runs
mkdir -p build/$(2); failed=""; \
for run in $($(3)); do \
  set -- $$run; name=$$1; shift; \
  echo "signoff sim $(1) $$* --out build/$(2)/$$name"; \
  start=$$(date +%s); \
  signoff sim $(1) "$$@" --out build/$(2)/$$name > build/$(2)/$$name.txt 2>&1 || failed="$$failed $$name"; \
  cat build/$(2)/$$name.txt; \
  echo "$$name: $$(( $$(date +%s) - start )) s"; \
done
endef

# Fails the recipe when a run of sweep_runs (or a later step) left its name in $$failed
define sweep_verdict
test -z "$$failed" || { echo "$(1) with a missed row or a failed run:$$failed"; exit 1; }
endef

all: extracted

# The drawn core, written by its Magic script (a few seconds); every configuration
# that lists tq_core simulates its extraction.
gds: $(GDS)

$(GDS): layout/tq_core.tcl layout/idac.tcl layout/apf_pair.tcl
	mkdir -p $(dir $@)
	rm -f $@
	LAYOUT_OUT=$(dir $@) LAYOUT_PYTHON=$(PYTHON) $(MAGIC) layout/tq_core.tcl < /dev/null > build/layout/tq_core.log 2>&1 || (tail -20 build/layout/tq_core.log; exit 1)
	test -s $@

# Magic's extraction of the core with selft=0 back on every npn13G2, which the
# schematics give each instance and the extraction drops. signoff checks it against
# the schematic and Magic's own capacitance before any bench simulates it.
extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) tabby_quad/extracted.py
	mkdir -p $(dir $@)
	signoff sim $(CORE) core --corner tt --samples 0 --out build/pex > build/pex.log 2>&1 || (tail -20 build/pex.log; exit 1)
	$(PYTHON) -m tabby_quad.extracted build/pex/netlists/tq_core.spice tq_core > $@.tmp
	mv $@.tmp $@

# Start values for the ring benches' operating point, from the tt operating point.
# Rerun after a change that moves the ring's nodes by more than a few tenths of a volt.
hints: extracted
	signoff sim $(CONFIG) ophint --corner tt --out build/ophint
	$(PYTHON) -m tabby_quad.hints build/ophint/spec/ophint/tt/op.raw $(sort $(wildcard spice/*.spice)) > benches/gen/op_hints.inc.tmp
	mv benches/gen/op_hints.inc.tmp benches/gen/op_hints.inc

bench: extracted
	signoff sim $(CONFIG) $(BENCH) --corner $(SIMCORNER) $(ATFLAG)

# FREQ=F (MHz) adds the second ring's coarse n and fine code for F at each corner.
trim: extracted
	@for corner in tt slow_cold fast_hot; do \
	  signoff sim $(CONFIG) trim --corner $$corner | grep -E "^trim " ; \
	  $(if $(FREQ),signoff sim $(WIDE) tune --corner $$corner --at freq_mhz=$(FREQ) --out build/tune/$$corner | grep -E "^tune " ;) \
	done

# The model at every corner, with its 500-sample yields drawn from a 50-sample
# mismatch run of the ol, idac, bias, apf_ac and gain_ac benches at tt. Records go to build/model/CORNER/.
MODEL_JOBS := 3
MODEL_CORNERS := tt slow_cold fast_hot
MODEL_MC := build/model/mc

$(MODEL_MC).txt: $(EXTRACTED) $(wildcard spice/*.spice) benches/ol.sp benches/idac.sp benches/bias.sp benches/apf_ac.sp benches/gain_ac.sp
	mkdir -p $(dir $@)
	signoff sim $(CONFIG) ol idac bias apf_ac gain_ac --corner tt --samples 50 -j $(MODEL_JOBS) --out $(MODEL_MC) > $@.tmp 2>&1 || (tail -20 $@.tmp; exit 1)
	mv $@.tmp $@

model: $(MODEL_MC).txt
	@for corner in $(MODEL_CORNERS); do \
	  MODEL_MISMATCH=$(CURDIR)/$(MODEL_MC)/spec MODEL_RUN="make model (signoff sim model --corner $$corner)" \
	    signoff sim $(CONFIG) model --corner $$corner --out build/model/run_$$corner > build/model/run_$$corner.txt 2>&1 \
	    || { tail -20 build/model/run_$$corner.txt; exit 1; }; \
	  mkdir -p build/model/$$corner; \
	  cp build/model/run_$$corner/spec/model/$$corner/model.json build/model/run_$$corner/spec/model/$$corner/samples.csv build/model/$$corner/ || exit 1; \
	  grep -E "^model $$corner:" build/model/run_$$corner.txt; \
	done

# The second ring's model at tt with the fine-code sweep at every coarse code, which
# the datasheet plots: the block runs at all fifteen n, the closed loop at n = 2, 8
# and 15 as in CI (about 11 minutes of one core). Its record goes to build/model/wide/.
WIDE_MODEL_RECORDS ?= build/model/wide

.PHONY: wide-model
wide-model: extracted
	@mkdir -p $(WIDE_MODEL_RECORDS)
	WIDE_MODEL_COARSE=1-15 MODEL_RUN="make wide-model (signoff sim $(WIDE_CONFIG) wide_model --corner tt)" \
	  signoff sim $(WIDE_CONFIG) wide_model --corner tt --out $(WIDE_MODEL_RECORDS)/run > $(WIDE_MODEL_RECORDS)/run.txt 2>&1 \
	  || { tail -20 $(WIDE_MODEL_RECORDS)/run.txt; exit 1; }
	cp $(WIDE_MODEL_RECORDS)/run/spec/wide_model/tt/model_wide.json $(WIDE_MODEL_RECORDS)/
	@grep -E "^wide_model tt:" $(WIDE_MODEL_RECORDS)/run.txt

# The noise bench at tt and its split by source (doc/noise.md)
noise: extracted
	signoff sim $(CONFIG) noise --corner tt --out build/noise/tt
	$(PYTHON) -m tabby_quad.noise_split --devices 4 build/noise/tt/spec/noise/tt

# The datasheet from the records that runs left: a signoff run (SIGNOFF_RUN, a run or a
# signoff sim --out folder) and the model (MODEL_RECORDS), and for the second ring a run
# of its configuration (WIDE_RUN) and make wide-model's record. It simulates nothing.
# signoff's records name no commit, so RUN_COMMIT and WIDE_COMMIT must say which commits
# made them: the checkout's own HEAD may be a later commit than the records'.
# make datasheet-wide rewrites the second ring's section alone from its own records.
SIGNOFF_RUN ?= build/signoff/tabby_quad
MODEL_RECORDS ?= build/model
WIDE_RUN ?= build/signoff/tq_wide
WIDE_FLAGS = --wide-signoff $(WIDE_RUN) --wide-model $(WIDE_MODEL_RECORDS) --wide-commit "$(WIDE_COMMIT)"

datasheet: gds
	@test -n "$(RUN_COMMIT)" || { echo "make datasheet needs RUN_COMMIT, the commit of the records it reads" >&2; exit 1; }
	@test -n "$(WIDE_COMMIT)" || { echo "make datasheet needs WIDE_COMMIT, the commit of the second ring's records" >&2; exit 1; }
	$(PYTHON) -m tabby_quad.datasheet --signoff $(SIGNOFF_RUN) --model $(MODEL_RECORDS) --commit "$(RUN_COMMIT)" $(WIDE_FLAGS)

.PHONY: datasheet-wide
datasheet-wide:
	@test -n "$(WIDE_COMMIT)" || { echo "make datasheet-wide needs WIDE_COMMIT, the commit of the second ring's records" >&2; exit 1; }
	$(PYTHON) -m tabby_quad.datasheet --wide-only $(WIDE_FLAGS)

pytest:
	$(PYTHON) -m pytest -q tests

# The two configurations run side by side, because the core's DRC and LVS are
# single-threaded; each log is printed whole once both have ended. The second ring's
# configuration runs on its own (wide-signoff): beside these two it overloaded the
# machine until its amplitude-loop probe passed signoff's command time-out.
signoff: extracted
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@mkdir -p build/logs
	@echo "signoff run $(CORE) and signoff run $(CONFIG), side by side"
	@signoff run $(CORE) > build/logs/signoff_core.txt 2>&1 & core=$$!; \
	signoff run $(CONFIG) > build/logs/signoff_config.txt 2>&1; config=$$?; \
	wait $$core; core=$$?; \
	cat build/logs/signoff_core.txt build/logs/signoff_config.txt; \
	echo "exit status: $(CORE) $$core, $(CONFIG) $$config"; \
	test $$core -eq 0 && test $$config -eq 0

.PHONY: wide-signoff
wide-signoff: extracted
	@mkdir -p build/logs
	signoff run $(WIDE_CONFIG) -j 3 > build/logs/signoff_wide.txt 2>&1; status=$$?; \
	cat build/logs/signoff_wide.txt; exit $$status

# The drawn core: its DRC and LVS through signoff, its extraction, and the committed picture.
layout: gds
	signoff run $(CORE) --only drc,lvs
	signoff extract $(CORE) tq_core
	$(PYTHON) layout/render.py $(GDS) doc/layout.png

# pytest runs beside the extraction and the sign-off runs; each target's output is
# printed whole when it ends.
test:
	@$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff

# Crossings outside CI, recorded in doc/crossings.md: the locked slow and fast corners
# at the other supply end, and ss/ff transistors against bcs/wcs passives at both ends
# of supply and temperature. Every case runs from sweeps/crossings.toml, whose rows are
# the ones that hold at a crossing. A start-up run costs about ten minutes of one core,
# so the benches of every crossing go in one call to keep every core busy, with the
# ff and wcs crossings (the smallest loop gain) first. signoff sim fails on a missed
# row too; the trim run still goes on, and the target fails at the end.
CROSSINGS := sweeps/crossings.toml
CROSSING_JOBS := 3
CROSSING_BENCHES := startup osc agc bias idac apf_ac servo gain_ac agc_det buf_ac
CROSSING_CORNERS := ff_wcs_hot_3v0,ff_wcs_hot_3v6,fast_hot_3v0,ff_wcs_cold_3v0,ff_wcs_cold_3v6,ss_bcs_hot_3v0,ss_bcs_hot_3v6,ss_bcs_cold_3v0,ss_bcs_cold_3v6,slow_cold_3v6
CROSSING_TRIM := ss_bcs_cold_3v0,ff_wcs_cold_3v0

CROSSING_RUNS := \
  "all $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS)" \
  "trim trim --corner $(CROSSING_TRIM) -j $(CROSSING_JOBS)"

.PHONY: crossings
crossings: extracted
	@$(call sweep_runs,$(CROSSINGS),crossings,CROSSING_RUNS); \
	$(call sweep_verdict,crossings)

clean:
	rm -rf build

# Mismatch and code-end records outside CI, recorded in doc/mc.md: I_F and the code
# step over 50 samples, codes 0 and 31 closed loop at each process, the ring node
# pair offsets without servos and the offsets planted from them, 10 closed-loop
# samples at tt and 5 at each extreme, start-up with the planted offsets, the ring without servos and start-up
# under mismatch. Seeds are signoff's fixed ones. A missed row fails signoff sim;
# the other runs still go on, the report reads every record, and the target fails
# at the end.
MC := sweeps/mc.toml
MC_JOBS := 3

MC_RUNS := \
  "if_spread idac if_spread --corner tt --samples 50 -j $(MC_JOBS)" \
  "codes codes --corner tt,slow_cold,fast_hot --samples 0 -j $(MC_JOBS)" \
  "offset_op offset_op --corner tt --samples 50 -j $(MC_JOBS)" \
  "plant_op plant_op --corner tt --samples 0 -j 1" \
  "osc osc --corner tt --samples 10 -j $(MC_JOBS)" \
  "osc_extremes osc --corner slow_cold,fast_hot --samples 5 -j $(MC_JOBS)" \
  "startup_offset startup_offset --corner tt --samples 0 -j 1" \
  "osc_noservo osc_noservo --corner tt --samples 10 -j $(MC_JOBS)" \
  "startup startup --corner tt --samples 3 -j $(MC_JOBS)"

.PHONY: mc
mc: extracted
	@$(call sweep_runs,$(MC),mc,MC_RUNS); \
	$(PYTHON) -m tabby_quad.mc report build/mc || failed="$$failed report"; \
	$(call sweep_verdict,mc runs)

# Records of the second ring too long for CI, kept in build/wide/: start-up at the
# slow and fast corners at n = 2 and n = 15, start-up at n = 2 with the planted
# offsets of the 1 MHz ring, and 50 ol mismatch samples at n = 2 and n = 15. Each
# start-up case is a job of its own.
WIDE_JOBS := 3
WIDE_RUNS := \
  "startup startup_ramp_n2 startup_en_n2 startup_ramp_n15 startup_en_n15 --corner slow_cold,fast_hot -j $(WIDE_JOBS)" \
  "startup_offset startup_offset_ramp_n2 startup_offset_en_n2 --corner tt -j 2" \
  "ol ol_n2 ol_n15 --corner tt --samples 50 -j $(WIDE_JOBS)"

.PHONY: wide
wide: extracted
	@$(call sweep_runs,$(WIDE),wide,WIDE_RUNS); \
	$(call sweep_verdict,wide runs)
