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

.PHONY: all run test pytest signoff netlists sizing clean $(addprefix sizing-,$(SIZING))

all: test

# the whole oscillator at typical
run:
	signoff sim signoff/jinquietring.toml clock --corner tt --samples 0
	signoff sim signoff/jinquietring.toml startup --corner tt --samples 0
	signoff sim signoff/jinquietring.toml tune --corner tt --samples 0

test: netlists pytest signoff

# generated netlists, rebuilt where signoff compares them with the committed copies
netlists: build/ip/bank.sp

build/ip/bank.sp: ip/bank.py
	$(PYTHON) ip/bank.py $@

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
