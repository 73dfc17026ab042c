# ============================================================================
# Makefile  SIBRAIL simulation, tests and sign-off
# ============================================================================

PDK_ROOT ?= /opt/pdk
MODELS   := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous
VENV     := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# ---------------------------------------------------------------- corners
# process  res   cap   temp  vdd, as in signoff/sibrail.limits.toml
corner_tt      := tt nom  nom  27  3.3
corner_ss_cold := ss high high -40 3.0
corner_ss_hot  := ss high high 125 3.0
corner_ff_cold := ff low  low  -40 5.5
corner_ff_hot  := ff low  low  125 5.5

CORNER ?= tt

BENCHES := ac offset wakeup supply buffer
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test signoff layout layout-picture venv block tail-sweep bandwidth-curve crossings $(BENCHES:%=sim-%)

# ---------------------------------------------------------------- typical corner
# Each bench runs once at tt on the extraction of the drawn amplifier; the
# tables are then joined. The ac bench leaves out its mismatch row, which
# belongs to the slow hot corner.
all: venv
	$(MAKE) --no-print-directory -j 5 $(BENCHES:%=sim-%)
	@echo
	@echo "SIBRAIL at tt, extracted layout"
	@head -n 2 build/signoff/sibrail.sim.ac/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/sibrail.sim.$$bench/spec/table.md; done

$(BENCHES:%=sim-%): sim-%: layout
	@mkdir -p build; signoff sim signoff/sibrail.toml $* --corner tt $(if $(filter ac,$*),--samples 0) > build/sim-$*.log 2>&1 || { cat build/sim-$*.log; exit 1; }

# ---------------------------------------------------------------- checks
check: test signoff

test: venv
	python3 -m pytest -q tests

signoff: venv layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "Open items (signoff/pending)"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------- layout
# The top cell with the four blocks as its subcells, and each block alone.
layout: venv
	python3 layout/sibrail.py

layout-picture: layout
	python3 -m measure.plots layout doc/layout.png sibrail=build/gds/sibrail.gds

venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# ---------------------------------------------------------------- README curves
# The input stage alone at tt and at the narrow overlap (ss, -40 C, 3.0 V),
# and the open-loop bandwidth of the amplifier at tt.
tail-sweep: venv
	$(MAKE) --no-print-directory block DECK=input_tail CORNER=tt
	$(MAKE) --no-print-directory block DECK=input_tail CORNER=ss_cold
	python3 -m measure.plots tail doc/input_tail.png \
	    "tt 3.3 V=build/blocks/input_tail/tt/input_tail.txt" \
	    "ss -40 C 3.0 V=build/blocks/input_tail/ss_cold/input_tail.txt"

bandwidth-curve: venv sim-ac
	python3 -m measure.plots bandwidth doc/ugb_vs_cm.png \
	    "tt 3.0 V=build/signoff/sibrail.sim.ac/spec/ac/tt_vdd_3.0/ac_points.csv" \
	    "tt 5.5 V=build/signoff/sibrail.sim.ac/spec/ac/tt_vdd_5.5/ac_points.csv"

# ---------------------------------------------------------------- corner crossings
# The crossings that the locked corners skip, the bias current 20 % off at
# the hot corners, and the enable pulse, on the schematic. Each group leaves
# its table in build/crossings/GROUP/spec/table.md.
CROSS := signoff sim benches/crossings.toml

crossings: venv
	$(CROSS) offset wakeup buffer --samples 0 --corner ss_cold_5v5,ff_hot_3v0 --out build/crossings/supply
	$(CROSS) ac wakeup --corner ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot --out build/crossings/passives
	$(CROSS) ac buffer --corner sf_cold,sf_hot,fs_cold,fs_hot --out build/crossings/skew
	$(CROSS) ac buffer wakeup --corner ss_hot_ib1u6,ss_hot_ib2u4,ff_hot_ib1u6,ff_hot_ib2u4 --out build/crossings/ibias
	$(CROSS) enpulse --corner ss_cold,ff_hot --at pulse=100e-9,2e-6 --out build/crossings/enpulse
	$(CROSS) startup --corner ss_cold,ff_hot --out build/crossings/startup

# ---------------------------------------------------------------- block decks
# make block DECK=bias_block CORNER=ss_cold [VDD=5.5] runs benches/blocks/DECK.sp
# in build/blocks/DECK/CORNER with a corner.spice written for it.
block:
	@set -- $(corner_$(CORNER)); test -n "$$1" || { echo "unknown corner $(CORNER)"; exit 2; }; \
	dir=build/blocks/$(DECK)/$(CORNER); mkdir -p $$dir; \
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $$dir/.spiceinit; \
	{ echo "* corner $(CORNER)"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  echo ".include $(MODELS)/parameters_fet_$$1.spice"; \
	  echo ".include $(MODELS)/parameters_res_$$2.spice"; \
	  echo ".include $(MODELS)/parameters_cap_$$3.spice"; \
	  for part in global fet diodes resistors capacitors; do echo ".include $(MODELS)/models_$$part.spice"; done; \
	  echo ".option scale=1e-6"; \
	  echo ".temp $$4"; echo ".param vdd=$${VDD:-$$5}"; } > $$dir/corner.spice; \
	cd $$dir && ngspice -b $(CURDIR)/benches/blocks/$(DECK).sp 2>&1 | tee run.log | grep -E '^[a-z_0-9]+ *= ' ; \
	! grep -qiE '^error|fatal|singular|timestep too small' run.log
