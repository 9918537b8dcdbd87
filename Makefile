# Budlin build and checks

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG := signoff/budlin.toml

CELLS := budlin_rfin budlin_gm budlin_aux budlin_sink budlin_quad budlin_auxquad budlin_auxsink budlin_load budlin_inject \
         budlin_limiter budlin_ifbuf budlin_bias budlin_dsbias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test check typical margin gsweep ds-fine clean

all: netlists

netlists: $(NETLISTS)

# xschem keeps its state under HOME and fails without it, and parallel
# runs need the in-memory undo buffer.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) $(abspath $<) > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*; see $@.log"; rm -f $@; exit 1; }

# Drawn cells. Magic, like xschem, needs a HOME that it can write to, and it
# drops into its prompt after an error in a script, so stdin is closed.
LAYOUTS := build/layout/budlin_gm.gds build/layout/budlin_aux.gds build/layout/budlin_quad.gds \
           build/layout/budlin_auxquad.gds
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/array.tcl
	@mkdir -p $(dir $@) $(HOME)
	@rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for $*; see $(dir $@)$*.log"; exit 1; }

# The benches simulate the drawn cells from Magic's extraction with each
# device's parallel fingers merged, which runs several times faster than a
# device a finger and keeps every extracted capacitor.
MERGED := build/merged/budlin_gm.spice build/merged/budlin_aux.spice build/merged/budlin_quad.spice \
          build/merged/budlin_auxquad.spice

.PHONY: merged

merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/xschem/%.spice layout/merge_fingers.tcl
	@mkdir -p $(dir $@)
	signoff extract signoff/$*.toml > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	tclsh layout/merge_fingers.tcl build/extracted/$*.spice $@

# Verilog-A model of the macro, loaded by the model bench's own decks
MODEL := build/model/budlin.osdi

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Every configuration in signoff/, less the files that they include
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

test:
	$(PYTHON) -m pytest -q tests

check: netlists layout merged $(MODEL) test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "Open items, from signoff/pending:"; cat signoff/pending; exit $$status

typical: netlists layout merged $(MODEL)
	signoff sim $(CONFIG) conv ds --corner tt

margin: netlists layout merged
	signoff sim $(CONFIG) margin --corner tt,ss_cold,ff_hot

gsweep: netlists layout merged
	signoff sim $(CONFIG) gsweep --corner tt,ss_cold,ff_hot

# The two-tone runs repeat on a period of the 5 MHz grid, so step errors that
# repeat with them land on the IM3 bins and the half-grid floor can't see them.
# This reruns ds at every corner with half the step and half the tolerance and
# requires the IIP3 and the improvement to move by no more than DS_AGREE_DB.
# The runs at the supply and temperature ends are left out (BUDLIN_ENDS=0).
DS_RUN := build/signoff/budlin.sim.ds/spec/ds
DS_AGREE_DB ?= 0.5

ds-fine: netlists layout merged $(MODEL)
	-BUDLIN_ENDS=0 signoff sim $(CONFIG) ds --corner tt,ss_cold,ff_hot -j $(DS_JOBS)
	rm -rf build/ds-normal && cp -r $(DS_RUN) build/ds-normal
	-BUDLIN_ENDS=0 BUDLIN_STEP_SCALE=0.5 signoff sim $(CONFIG) ds --corner tt,ss_cold,ff_hot -j $(DS_JOBS)
	rm -rf build/ds-fine && cp -r $(DS_RUN) build/ds-fine
	$(PYTHON) -m meas.post agree build/ds-normal build/ds-fine --limit-db $(DS_AGREE_DB)

# IM3 vectors of a finished ds run at every corner (the normal half of
# ds-fine by default): the corner's own two-tone runs, against the 27 C sweeps
# at the chosen code where the run has them (tt), and the fit's runs at 27 C
# and 1.8 V at the fit code nearer the chosen one.
DS_VECTORS ?= build/ds-normal

.PHONY: ds-vectors
ds-vectors:
	@mkdir -p build/ds-vectors
	@for corner in tt ss_cold ff_hot; do \
	  run=$(DS_VECTORS)/$$corner; \
	  code=$$(sed -n 's/^code = \([0-7]\)$$/\1/p' $$run/command.log); \
	  test -n "$$code" || { echo "$$run/command.log names no code"; exit 1; }; \
	  static=""; \
	  if [ -f $$run/sweep_code_$$code.txt ]; then \
	    static="--sweep-off $$run/sweep_off.txt --sweep-on $$run/sweep_code_$$code.txt --search-log $$run/search.log"; \
	  fi; \
	  $(PYTHON) -m meas.post im3vector --off $$run/off/off.txt --on $$run/on/on.txt $$static \
	    > build/ds-vectors/$$corner.txt || exit 1; \
	  near=3; [ $$code -ge 5 ] && near=7; \
	  $(PYTHON) -m meas.post im3vector --off $$run/fit_off/fit_off.txt --on $$run/fit_on$$near/fit_on$$near.txt \
	    > build/ds-vectors/$${corner}_27c.txt || exit 1; \
	  echo "$$corner: code $$code, 27 C fit run at code $$near, build/ds-vectors/$$corner.txt and $${corner}_27c.txt"; \
	done

# The two-tone improvement at all eight trim codes at tt, beside the code that
# the trim search chose. Nine two-tone runs, four at a time (BUDLIN_JOBS=1..4).
.PHONY: ds-codes
ds-codes: netlists layout merged
	signoff sim $(CONFIG) dscodes --corner tt

# The ds two-tone runs at tt over DS_SAMPLES fixed mismatch seeds, each
# holding the code that the nominal run chose. A sample's ds run keeps two
# ngspice processes busy (the nominal run up to five while it searches), so
# DS_JOBS runs at a time use twice as many cores. These runs leave out the
# supply and temperature ends (BUDLIN_ENDS=0).
DS_SAMPLES ?= 10
DS_JOBS ?= 4

.PHONY: ds-mismatch
# signoff sim exits non-zero on the missed ds rows, so the steps after it
# check that every run printed its figures.
ds-mismatch: netlists layout merged $(MODEL)
	-BUDLIN_ENDS=0 signoff sim $(CONFIG) ds --corner tt -j $(DS_JOBS)
	rm -rf build/ds-nominal && cp -r $(DS_RUN) build/ds-nominal
	code=$$(sed -n 's/^code = \([0-7]\)$$/\1/p' build/ds-nominal/tt/command.log); \
	  test -n "$$code" || { echo "the nominal ds run chose no code"; exit 1; }; \
	  BUDLIN_ENDS=0 BUDLIN_CODE=$$code signoff sim $(CONFIG) ds --corner tt --samples $(DS_SAMPLES) -j $(DS_JOBS) || true
	rm -rf build/ds-mismatch && cp -r $(DS_RUN) build/ds-mismatch
	$(PYTHON) -m meas.post spread build/ds-mismatch --nominal build/ds-nominal/tt/command.log

# The phase sweep: im3vector at held codes at three corners for each side of
# the square MIM capacitors on SP and SN (C1 and C2 of budlin_sink, 9.8 um is
# about 0.2 pF). Each size runs in a copy of the sources under
# build/phase-sweep, with its own build, so the project's build/ is left alone.
PHASE_SIDES ?= 8.0 9.8 11.0
PHASE_CODES ?= 3 7
PHASE_JOBS ?= 2
PHASE_SOURCES := Makefile benches layout meas signoff spice xschem

.PHONY: phase-sweep
phase-sweep:
	@mkdir -p build/phase-sweep
	$(call sweep_record,build/phase-sweep)
	@for side in $(PHASE_SIDES); do \
	  tree=build/phase-sweep/$$side; rm -rf $$tree; mkdir -p $$tree; \
	  cp -r $(PHASE_SOURCES) $$tree/; \
	  sed -i -E '/name=C[12] /s/ W=[0-9.]+ L=[0-9.]+ / W='$$side' L='$$side' /' $$tree/xschem/budlin_sink.sch; \
	  test $$(grep -c "name=C[12] .* W=$$side L=$$side " $$tree/xschem/budlin_sink.sch) = 2 || { echo "SP/SN capacitors not set in $$tree"; exit 1; }; \
	  $(MAKE) -C $$tree netlists layout merged > $$tree/build.log 2>&1 || { echo "$$tree did not build; see $$tree/build.log"; exit 1; }; \
	  (cd $$tree && BUDLIN_CODE="$(PHASE_CODES)" BUDLIN_JOBS=3 signoff sim signoff/budlin.toml im3vector --corner tt,ss_cold,ff_hot -j $(PHASE_JOBS) > signoff.log 2>&1); \
	  echo "SP/SN capacitor side $$side: exit $$?, $$tree/signoff.log"; \
	done
	$(call sweep_finish,build/phase-sweep)
	$(PYTHON) -m meas.sweeps phase build/phase-sweep --sides $(PHASE_SIDES) --codes $(PHASE_CODES) --out build/phase-sweep/phase.csv

# Each block's shortest bench at the crossings of the supply, temperature and
# passive ranges. The corners sit in a .txt file so that check never picks them
# up, and are appended to a copy of the configuration under build/. A bench
# that fails doesn't stop the others, and the table marks what had no value.
# The conv row gain_dsen_low carries its own DSEN low, so one conv call covers it.
CROSSINGS := ss_cold_typrc,ss_cold_lowrc,ff_hot_lowv,ff_hot_highrc,tt_cold,tt_hot
CROSSING_BENCHES := wake latch cmstart conv pd loop cmloop margin
CROSSING_CONFIG := build/crossings/budlin_crossings.toml

# signoff sim runs corners side by side on every core unless -j caps it.
CROSSING_JOBS ?= 4

.PHONY: crossings
crossings: netlists layout merged
	@mkdir -p build/crossings
	{ echo "# Generated by make crossings from $(CONFIG) and signoff/crossings/corners.txt"; \
	  cat $(CONFIG); echo; cat signoff/crossings/corners.txt; } > $(CROSSING_CONFIG)
	signoff validate $(CROSSING_CONFIG)
	@for bench in $(CROSSING_BENCHES); do \
	  start=$$(date +%s); \
	  signoff sim $(CROSSING_CONFIG) $$bench -j $(CROSSING_JOBS) --corner $(CROSSINGS) > build/crossings/$$bench.log 2>&1; \
	  echo "$$bench: exit $$?, $$(( $$(date +%s) - start )) s, build/crossings/$$bench.log"; \
	done
	$(PYTHON) -m meas.crossings $(CROSSING_CONFIG) --corners signoff/crossings/corners.txt \
	  --benches $(CROSSING_BENCHES) --logs build/crossings --out build/crossings/crossings.rst

.PHONY: model
model: netlists layout merged $(MODEL)
	signoff sim $(CONFIG) model --corner tt

# Long sweeps on the transistors (gm, aux and quad extracted), run once and
# recorded in Long sweeps. Each target copies its runs and writes its table
# under build/sweep-*, with run.txt naming the commit and any uncommitted
# change. signoff sim exits non-zero on a missed row, so the table step checks
# that every point printed its figures and marks the ones that did not.
define sweep_record
{ echo "target: $@"; echo "started: $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; \
  echo "commit: $$(git rev-parse --short HEAD)"; \
  if test -z "$$(git status --porcelain)"; then echo "tree: clean"; else echo "tree: uncommitted changes"; fi; \
  git status --porcelain | sed 's/^/changed: /'; } > $(1)/run.txt
endef
sweep_finish = echo "finished: $$(date -u '+%Y-%m-%d %H:%M:%S UTC')" >> $(1)/run.txt

# The ds run whose code the power sweep holds, and whose codes the code sweep prints
SWEEP_DS ?= build/ds-normal

# Two-tone IIP3 and improvement at every trim code, three corners. CODES_JOBS
# corners run at once, each with BUDLIN_JOBS two-tone decks, so the two
# multiplied are the ngspice processes.
CODES_CORNERS ?= tt,ss_cold,ff_hot
CODES_JOBS ?= 1
BUDLIN_JOBS ?= 4

.PHONY: sweep-codes sweep-power sweep-gain
sweep-codes: netlists layout merged
	rm -rf build/sweep-codes && mkdir -p build/sweep-codes
	$(call sweep_record,build/sweep-codes)
	-BUDLIN_JOBS=$(BUDLIN_JOBS) signoff sim $(CONFIG) dscodes --corner $(CODES_CORNERS) -j $(CODES_JOBS) \
	  > build/sweep-codes/signoff.log 2>&1
	$(call sweep_finish,build/sweep-codes)
	cp -r build/signoff/budlin.sim.dscodes/spec/dscodes/. build/sweep-codes/
	$(PYTHON) -m meas.sweeps codes build/sweep-codes --corners $(CODES_CORNERS) --ds $(SWEEP_DS) \
	  --out build/sweep-codes/codes.csv --choices build/sweep-codes/choices.csv

# IM3 and the fundamentals against input power at tt, aux off and on at the
# code that the ds run chose at tt
sweep-power: netlists layout merged
	@test -n "$$(sed -n 's/^code = \([0-7]\)$$/\1/p' $(SWEEP_DS)/tt/command.log 2>/dev/null)" || \
	  { echo "$(SWEEP_DS)/tt/command.log names no code; run make ds-fine first"; exit 1; }
	rm -rf build/sweep-power && mkdir -p build/sweep-power
	$(call sweep_record,build/sweep-power)
	code=$$(sed -n 's/^code = \([0-7]\)$$/\1/p' $(SWEEP_DS)/tt/command.log); \
	  echo "code: $$code, from $(SWEEP_DS)/tt/command.log" >> build/sweep-power/run.txt; \
	  BUDLIN_CODE=$$code BUDLIN_JOBS=$(BUDLIN_JOBS) signoff sim $(CONFIG) powersweep --corner tt \
	  > build/sweep-power/signoff.log 2>&1 || true
	$(call sweep_finish,build/sweep-power)
	cp -r build/signoff/budlin.sim.powersweep/spec/powersweep/. build/sweep-power/
	$(PYTHON) -m meas.sweeps power build/sweep-power/tt/command.log --out build/sweep-power/power.csv

# Conversion gain at tt against temperature at 1.8 V and against supply at
# 27 C. --at replaces the corner's own temperature or supply, and the conv
# rows include the one held at DSEN low, so every point runs with the aux pair
# on (code 4) and off.
GAIN_TEMPS ?= -40,0,27,55,85
GAIN_SUPPLIES ?= 1.62,1.71,1.8,1.89,1.98
GAIN_JOBS ?= 4
CONV_RUN := build/signoff/budlin.sim.conv/spec/conv

sweep-gain: netlists layout merged
	rm -rf build/sweep-gain && mkdir -p build/sweep-gain
	$(call sweep_record,build/sweep-gain)
	-signoff sim $(CONFIG) conv --corner tt --at temp=$(GAIN_TEMPS) -j $(GAIN_JOBS) > build/sweep-gain/temp.log 2>&1
	cp -r $(CONV_RUN) build/sweep-gain/temp
	-signoff sim $(CONFIG) conv --corner tt --at vdd=$(GAIN_SUPPLIES) -j $(GAIN_JOBS) > build/sweep-gain/vdd.log 2>&1
	cp -r $(CONV_RUN) build/sweep-gain/vdd
	$(call sweep_finish,build/sweep-gain)
	$(PYTHON) -m meas.sweeps gain --temp-runs build/sweep-gain/temp --temps=$(GAIN_TEMPS) \
	  --vdd-runs build/sweep-gain/vdd --supplies=$(GAIN_SUPPLIES) --out build/sweep-gain/gain.csv

clean:
	rm -rf build

# The model's long sweeps: at each corner the model bench runs its two-tone
# part (trim search and fit, transistor and model two-tones at the fitted
# code), then the model alone at every trim code and, at tt, over input power.
# The table step checks that every figure was printed, so a run that stopped
# is caught there whatever signoff sim returned.
# Each corner's model bench keeps up to four ngspice processes busy while it
# searches and fits, so MODEL_JOBS corners at once use four times as many cores.
MODEL_JOBS ?= 3

.PHONY: model-sweeps
model-sweeps: netlists layout merged $(MODEL)
	-BUDLIN_MODEL_IIP3=1 BUDLIN_MODEL_SWEEPS=1 signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(MODEL_JOBS)
	rm -rf build/model-sweeps && mkdir -p build/model-sweeps
	for corner in tt ss_cold ff_hot; do cp -r build/signoff/budlin.sim.model/spec/model/$$corner build/model-sweeps/; done
	$(PYTHON) -m meas.model tables build/model-sweeps
