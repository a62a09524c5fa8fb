PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
MODELS := $(KIT)/libs.tech/ngspice/models
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# corner table for standalone decks: process, vdd, temp, passives
corner_tt := tt 1.2 27 typ
corner_ss_cold := ss 1.08 -20 wcs
corner_ff_hot := ff 1.32 85 bcs
corner_ss_hot := ss 1.08 85 wcs
corner_ff_low_hot := ff 1.08 85 bcs
spec = $(word $(1),$(corner_$(CORNER)))

SIZING := $(patsubst tb/sizing/%.sp,%,$(wildcard tb/sizing/*.sp))

.PHONY: all setup run trim test pytest signoff netlists layout sizing clean $(addprefix sizing-,$(SIZING))

all: test

# what a fresh machine needs before any run: the Python packages, the generated netlist, the layouts
# and the top's abstract
setup: build/requirements.stamp netlists layout merged lef

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# the quick main job: the clock and the start-up at typical, every drawn block extracted
run: setup
	@echo "== clock at tt"
	signoff sim signoff/jinquietring.toml clock --corner tt --samples 0
	@echo "== start-up at tt, five transients"
	signoff sim signoff/jinquietring.toml startup --corner tt --samples 0

# the trim search at typical, about ten minutes
trim: setup
	signoff sim signoff/jinquietring.toml tune --corner tt --samples 0

test: setup rules pytest signoff

# generated netlists, rebuilt where signoff compares them with the committed copies
netlists: build/ip/bank.sp

build/ip/bank.sp: ip/bank.py
	$(PYTHON) ip/bank.py $@

# the drawn blocks: each script's kit PCells from KLayout's Python, then its gdstk drawing; then the
# top, which places the three and draws the wires between them
layout:
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/pcells.py layout/core.py build/layout/pcells.gds
	$(PYTHON) layout/core.py build/layout
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/pcells.py layout/restorer.py build/layout/pcells_restorer.gds
	$(PYTHON) layout/restorer.py build/layout
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/pcells.py layout/isrc.py build/layout/pcells_isrc.gds
	$(PYTHON) layout/isrc.py build/layout
	$(PYTHON) layout/vco.py build/layout

# the top's abstract, written by Magic from its GDS (layout/lef.tcl)
.PHONY: lef pictures
lef: layout
	magic -dnull -noconsole -T $(KIT)/libs.tech/magic/ihp-sg13g2.tech layout/lef.tcl

# pictures of the drawn blocks and the top for the documents
pictures: layout
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/picture.py build/layout/jqr_core.gds doc/core_layout.png
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/picture.py build/layout/jqr_restorer.gds doc/restorer_layout.png
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/picture.py build/layout/jqr_isrc.gds doc/isrc_layout.png
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/picture.py build/layout/jqr_vco.gds doc/vco_layout.png

# the drawn source as Magic extracts it, then its fingers merged back into one device each, which
# the sign-off simulates (quietring/merge.py); kept out of make layout, whose faults break the match
.PHONY: merged
merged:
	signoff extract signoff/isrc.toml jqr_isrc
	$(PYTHON) -m quietring.merge build/extracted/jqr_isrc.spice build/merged/jqr_isrc.spice

# latch-up tie distance, the wide-metal spacing rules and cuts inside their layers on every drawn block and
# the top, after make layout
.PHONY: rules
rules:
	$(PYTHON) layout/rules.py build/layout/jqr_core.gds jqr_core --absent TopMetal2
	$(PYTHON) layout/rules.py build/layout/jqr_restorer.gds jqr_restorer --absent TopMetal2
	$(PYTHON) layout/rules.py build/layout/jqr_isrc.gds jqr_isrc --absent TopMetal2
	$(PYTHON) layout/rules.py build/layout/jqr_vco.gds jqr_vco --absent TopMetal2

pytest:
	$(PYTHON) -m pytest -q tests

# the list of what is still open, then every configuration, whole, each ending with its verdict
signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

sizing: $(addprefix sizing-,$(SIZING))

# each standalone deck runs in its own folder, one ngspice thread, at $(CORNER)
$(addprefix sizing-,$(SIZING)): sizing-%:
	@mkdir -p build/sizing/$(CORNER)/$*
	@printf 'set num_threads=1\n' > build/sizing/$(CORNER)/$*/.spiceinit
	@for f in $(KIT)/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done >> build/sizing/$(CORNER)/$*/.spiceinit
	@{ echo ".lib $(MODELS)/cornerMOSlv.lib mos_$(call spec,1)"; \
	   echo ".lib $(MODELS)/cornerMOShv.lib mos_$(call spec,1)"; \
	   echo ".lib $(MODELS)/cornerRES.lib res_$(call spec,4)"; \
	   echo ".lib $(MODELS)/cornerCAP.lib cap_$(call spec,4)"; \
	   echo ".param vdd=$(call spec,2)"; \
	   echo ".temp $(call spec,3)"; \
	   echo ".option seed=1"; } > build/sizing/$(CORNER)/$*/corner.lib
	cd build/sizing/$(CORNER)/$* && ngspice -b $(CURDIR)/tb/sizing/$*.sp > run.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ *= ' run.log || true; exit $$status

clean:
	rm -rf build

# crossings of the ranges, transitions while running and the mismatch census, recorded outside CI
CORNERS_CONFIG := tb/corners/crossings.toml
CORNERS_WORK := build/work-crossings
CROSSINGS ?= ss_cold_high ss_hot_low ff_hot_low ff_cold_high ff_wcs ss_bcs sf fs
TRANSITION_CORNERS ?= ss_cold ff_hot
MISMATCH_CORNERS ?= ss_cold ff_hot
SAMPLES ?= 20
CORNERS_JOBS ?= 2
CORNERS_VIEW ?=
SETTING := $(CORNERS_WORK)/setting.log
corners_empty :=
corners_comma := ,
corners_commas = $(subst $(corners_empty) $(corners_empty),$(strip ,),$(strip $(1)))
corners_pairs = $(if $(1),$(call corners_commas,$(wordlist 1,2,$(1))) $(call corners_pairs,$(wordlist 3,$(words $(1)),$(1))))

.PHONY: crossings transitions mismatch margins

# the mirror's and cascode's VSD - VDSAT in the whole oscillator at the three corners and every
# crossing; a drawn source has no device to probe, so this runs on the schematic
MARGIN_CORNERS ?= tt ss_cold ff_hot $(CROSSINGS)
margins:
	@rm -rf $(CORNERS_WORK)/margins; mkdir -p $(CORNERS_WORK)/margins
	signoff sim $(CORNERS_CONFIG) margins --corner $(call corners_commas,$(MARGIN_CORNERS)) --samples 0 --schematic \
	  --out $(CORNERS_WORK)/margins -j $(CORNERS_JOBS) 2>&1 | tee $(CORNERS_WORK)/margins.log

# clock, startup and restorer_loop at every crossing, then tune at every crossing, one ngspice a search
crossings:
	@rm -rf $(CORNERS_WORK)/crossings; mkdir -p $(CORNERS_WORK)/crossings
	signoff sim $(CORNERS_CONFIG) clock startup restorer_loop isrc --corner $(call corners_commas,$(CROSSINGS)) --samples 0 $(CORNERS_VIEW) \
	  --out $(CORNERS_WORK)/crossings/benches -j $(CORNERS_JOBS) 2>&1 | tee $(CORNERS_WORK)/crossings/benches.log
	JQR_JOBS=1 signoff sim $(CORNERS_CONFIG) tune --corner $(call corners_commas,$(CROSSINGS)) --samples 0 $(CORNERS_VIEW) \
	  --out $(CORNERS_WORK)/crossings/tune -j $(CORNERS_JOBS) 2>&1 | tee $(CORNERS_WORK)/crossings/tune.log
	$(PYTHON) -m quietring.transitions table --benches clock,startup,restorer_loop,isrc,tune \
	  --where $(call corners_commas,$(CROSSINGS)) $(CORNERS_WORK)/crossings/*.log > $(CORNERS_WORK)/crossings/results.rst
	@echo "results in $(CORNERS_WORK)/crossings/results.rst"

# the 64 MHz setting that tune finds, remade when the circuit or the search changes
$(SETTING): $(wildcard ip/*.sp) tb/fixture.sp quietring/tune.py quietring/trim.py quietring/measure.py \
  signoff/jinquietring.toml $(CORNERS_CONFIG)
	@mkdir -p $(CORNERS_WORK)
	JQR_JOBS=1 signoff sim $(CORNERS_CONFIG) tune --corner $(call corners_commas,$(sort $(TRANSITION_CORNERS) $(MISMATCH_CORNERS))) \
	  --samples 0 $(CORNERS_VIEW) --out $(CORNERS_WORK)/setting -j $(CORNERS_JOBS) 2>&1 | tee $@.part
	@for corner in $(sort $(TRANSITION_CORNERS) $(MISMATCH_CORNERS)); do \
	  $(PYTHON) -m quietring.transitions setting $@.part $$corner || exit 2; done
	mv $@.part $@

# code, EN and tuning events while running at each corner's 64 MHz setting
transitions: $(SETTING)
	@rm -rf $(CORNERS_WORK)/transitions; mkdir -p $(CORNERS_WORK)/transitions
	@for corner in $(TRANSITION_CORNERS); do \
	  setting=$$($(PYTHON) -m quietring.transitions setting $(SETTING) $$corner) || exit 2; \
	  echo "signoff sim $(CORNERS_CONFIG) transitions --corner $$corner $$setting --at event=1,2,3,4,5,6,7,8 --samples 0 $(CORNERS_VIEW) -j $(CORNERS_JOBS)"; \
	  signoff sim $(CORNERS_CONFIG) transitions --corner $$corner $$setting --at event=1,2,3,4,5,6,7,8 --samples 0 $(CORNERS_VIEW) \
	    --out $(CORNERS_WORK)/transitions/$$corner -j $(CORNERS_JOBS) 2>&1 | tee $(CORNERS_WORK)/transitions/$$corner.log; \
	done
	$(PYTHON) -m quietring.transitions events --corners $(call corners_commas,$(TRANSITION_CORNERS)) \
	  $(CORNERS_WORK)/transitions/*.log > $(CORNERS_WORK)/transitions/results.rst
	$(PYTHON) -m quietring.plot_transition $(CORNERS_WORK)/transitions doc/transition_worst.png \
	  --view "$(if $(CORNERS_VIEW),schematic,drawn leaves: core and restorer extracted$(corners_comma) source extracted with fingers merged)"
	@echo "results in $(CORNERS_WORK)/transitions/results.rst"

# start-up and duty under fixed-seed mismatch at each corner's nominal 64 MHz setting
mismatch: $(SETTING)
	@rm -rf $(CORNERS_WORK)/mismatch; mkdir -p $(CORNERS_WORK)/mismatch
	@for corner in $(MISMATCH_CORNERS); do \
	  setting=$$($(PYTHON) -m quietring.transitions setting $(SETTING) $$corner) || exit 2; \
	  echo "signoff sim $(CORNERS_CONFIG) start duty --corner $$corner $$setting --samples $(SAMPLES) $(CORNERS_VIEW) -j $(CORNERS_JOBS)"; \
	  signoff sim $(CORNERS_CONFIG) start duty --corner $$corner $$setting --samples $(SAMPLES) $(CORNERS_VIEW) \
	    --out $(CORNERS_WORK)/mismatch/$$corner -j $(CORNERS_JOBS) 2>&1 | tee $(CORNERS_WORK)/mismatch/$$corner.log; \
	done
	$(PYTHON) -m quietring.transitions census --row startup_mismatch:max --row duty_mismatch:centre \
	  --corners $(call corners_commas,$(MISMATCH_CORNERS)) --samples $(SAMPLES) \
	  $(CORNERS_WORK)/mismatch/*/spec/values.csv > $(CORNERS_WORK)/mismatch/results.rst
	@echo "results in $(CORNERS_WORK)/mismatch/results.rst"

# the source's output noise at 1 MHz split by device, on its schematic at the three corners
SOURCE_NOISE_CORNERS ?= tt ss_cold ff_hot
.PHONY: source-noise
source-noise:
	$(foreach corner,$(SOURCE_NOISE_CORNERS),$(PYTHON) -m quietring.noise_split --corner "$(corner) $(corner_$(corner))" &&) true

# tuning curves, the start-up waveform and the model on the drawn leaves, recorded outside CI into doc/
RECORDS_WORK := build/records
RECORDS_TOP := $(RECORDS_WORK)/vco.sp
TUNING_CORNERS ?= tt ss_cold ff_hot
STARTUP_CORNER ?= ss_cold
# the trim search's 64 MHz setting at ss_cold
STARTUP_SETTING ?= --code 2 --vtune 0.7464

.PHONY: tuning-curves startup-waveform records-netlist

# every leaf in the view that the sign-off simulates: the core and the restorer as Magic extracts
# them, the source with its fingers merged
records-netlist: layout merged
	signoff extract signoff/core.toml jqr_core
	signoff extract signoff/restorer.toml jqr_restorer
	$(PYTHON) -m quietring.assemble --view jqr_isrc=merged --view jqr_core=extracted --view jqr_restorer=extracted \
	  --out $(RECORDS_TOP)

# every code at VTUNE 0.3 to 0.9 V in 50 mV steps, JQR_JOBS transients at a time
tuning-curves: records-netlist
	$(PYTHON) -m quietring.records tuning --netlist $(RECORDS_TOP) --work $(RECORDS_WORK)/tuning \
	  $(foreach corner,$(TUNING_CORNERS),--corner "$(corner) $(corner_$(corner))") \
	  --csv doc/tuning_curves.csv --png doc/tuning_curves.png --made-by "make tuning-curves"

# OUT, VRING and TAP from an enable edge after a long disable
startup-waveform: records-netlist
	$(PYTHON) -m quietring.records startup --netlist $(RECORDS_TOP) --work $(RECORDS_WORK)/startup \
	  --corner "$(STARTUP_CORNER) $(corner_$(STARTUP_CORNER))" $(STARTUP_SETTING) \
	  --rst doc/startup_$(STARTUP_CORNER).rst --png doc/startup_$(STARTUP_CORNER).png --made-by "make startup-waveform"

# the model at each corner on the assembled netlist, every term against offset
PHASE_NOISE_CORNERS ?= tt ss_cold ff_hot
# settings where the model is compared with a transient besides each corner's 64 MHz setting
MODEL_CODES ?= 0:0.6 7:0.6

.PHONY: phase-noise model-codes

phase-noise: records-netlist
	$(PYTHON) -m quietring.model_record offsets --netlist $(RECORDS_TOP) --work $(RECORDS_WORK)/phase-noise \
	  $(foreach corner,$(PHASE_NOISE_CORNERS),--corner "$(corner) $(corner_$(corner))") \
	  --csv doc/phase_noise.csv --png doc/phase_noise.png --made-by "make phase-noise"

model-codes: records-netlist
	$(PYTHON) -m quietring.model_record codes --netlist $(RECORDS_TOP) --work $(RECORDS_WORK)/model-codes \
	  --corner "tt $(corner_tt)" $(foreach setting,$(MODEL_CODES),--setting $(setting)) \
	  --rst doc/model_codes.rst --made-by "make model-codes"

# each recorded attempt at the coarse span: its sizes in a copy of ip/ and tb/, the schematic core
# alone at ff_hot and ss_cold, the record written to doc/attempts/
ATTEMPTS := $(patsubst tb/attempts/%.patch,%,$(wildcard tb/attempts/*.patch))
ATTEMPT_CORNERS := ff_hot ss_cold

.PHONY: attempts

attempts:
	@mkdir -p doc/attempts; status=0; \
	for name in $(ATTEMPTS); do \
	  copy=build/attempts/$$name; rm -rf $$copy; mkdir -p $$copy; cp -r Makefile ip tb $$copy/; \
	  patch -s -d $$copy -p1 < tb/attempts/$$name.patch || exit 2; \
	  $(PYTHON) $$copy/ip/bank.py $$copy/ip/bank.sp > /dev/null || exit 2; \
	  for corner in $(ATTEMPT_CORNERS); do for deck in core_ring core_gain; do \
	    $(MAKE) -s -C $$copy sizing-$$deck CORNER=$$corner > $$copy/$$corner.$$deck.txt 2>&1 & \
	  done; done; wait; \
	  record=doc/attempts/$$name.txt; \
	  { echo "Written by make attempts from tb/attempts/$$name.patch; do not edit. The patch was applied to a"; \
	    echo "copy of ip/ and tb/, ip/bank.sp was rebuilt from ip/bank.py, and make sizing-core_ring and make"; \
	    echo "sizing-core_gain ran on the schematic core at each corner below."; echo; \
	    cat tb/attempts/$$name.patch; \
	    for corner in $(ATTEMPT_CORNERS); do for deck in core_ring core_gain; do \
	      echo; echo "== $$deck at $$corner"; \
	      grep -E '^[a-z_0-9]+ *= ' $$copy/$$corner.$$deck.txt || echo "error: no figures, see $$copy/$$corner.$$deck.txt"; \
	    done; done; } > $$record; \
	  echo "wrote $$record"; \
	  if grep -q '^error:' $$record; then status=1; fi; \
	done; exit $$status

# the 64 MHz setting found at 27 C held from -20 to 85 C at each process, and the frequency at the
# reference +-5% at tt, recorded outside CI into doc/
DRIFT_CONFIG := tb/drift/drift.toml
DRIFT_WORK := build/work-drift
DRIFT_PROCESSES ?= tt ss ff
DRIFT_TEMPERATURES ?= m20 0 27 45 65 85
DRIFT_REFERENCE ?= 0.95,1.05
DRIFT_JOBS ?= 3
DRIFT_SETTING := $(DRIFT_WORK)/setting.log
drift_corners = $(call corners_commas,$(foreach temperature,$(DRIFT_TEMPERATURES),$(1)_$(temperature)))

.PHONY: drift

$(DRIFT_SETTING): $(wildcard ip/*.sp) tb/fixture.sp quietring/tune.py quietring/trim.py quietring/measure.py \
  signoff/jinquietring.toml $(DRIFT_CONFIG) tb/drift/drift.corners.toml
	@mkdir -p $(DRIFT_WORK)
	JQR_JOBS=1 signoff sim $(DRIFT_CONFIG) tune --corner $(call corners_commas,$(addsuffix _27,$(DRIFT_PROCESSES))) \
	  --samples 0 --out $(DRIFT_WORK)/setting -j $(DRIFT_JOBS) 2>&1 | tee $@.part
	@for process in $(DRIFT_PROCESSES); do \
	  $(PYTHON) -m quietring.transitions setting $@.part $${process}_27 || exit 2; done
	mv $@.part $@

drift: $(DRIFT_SETTING)
	@rm -rf $(DRIFT_WORK)/temperature $(DRIFT_WORK)/reference; mkdir -p $(DRIFT_WORK)/temperature
	@for process in $(DRIFT_PROCESSES); do \
	  setting=$$($(PYTHON) -m quietring.transitions setting $(DRIFT_SETTING) $${process}_27) || exit 2; \
	  echo "signoff sim $(DRIFT_CONFIG) drift --corner $(call drift_corners,$${process}) $$setting --samples 0 -j $(DRIFT_JOBS)"; \
	  signoff sim $(DRIFT_CONFIG) drift --corner $(call drift_corners,$${process}) $$setting --samples 0 \
	    --out $(DRIFT_WORK)/temperature/$$process -j $(DRIFT_JOBS) 2>&1 | tee $(DRIFT_WORK)/temperature/$$process.log; \
	done
	@setting=$$($(PYTHON) -m quietring.transitions setting $(DRIFT_SETTING) tt_27) || exit 2; \
	  echo "signoff sim $(DRIFT_CONFIG) drift --corner tt_27 $$setting --at iref=$(DRIFT_REFERENCE) --samples 0 -j $(DRIFT_JOBS)"; \
	  signoff sim $(DRIFT_CONFIG) drift --corner tt_27 $$setting --at iref=$(DRIFT_REFERENCE) --samples 0 \
	    --out $(DRIFT_WORK)/reference -j $(DRIFT_JOBS) 2>&1 | tee $(DRIFT_WORK)/reference.log
	$(PYTHON) -m quietring.drift --corners tb/drift/drift.corners.toml --setting $(DRIFT_SETTING) \
	  --reference $(DRIFT_WORK)/reference.log $(foreach process,$(DRIFT_PROCESSES),--temperature $(DRIFT_WORK)/temperature/$(process).log) \
	  --rst doc/drift.rst --png doc/drift.png --made-by "make drift"
