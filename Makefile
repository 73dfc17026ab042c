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

BENCHES := ac offset wakeup supply buffer fold model
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all check test signoff layout layout-picture venv block tail-sweep bandwidth-curve crossings model model-benches $(BENCHES:%=sim-%)

# ---------------------------------------------------------------- typical corner
# Each bench runs once at tt on the extraction of the drawn amplifier; the
# tables are then joined. The ac bench leaves out its mismatch row, which
# belongs to the slow hot corner. The model bench fits the model from the
# blocks and holds it against the transistors.
all: venv
	$(MAKE) --no-print-directory -j 6 $(BENCHES:%=sim-%)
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

# ---------------------------------------------------------------- model
# The Verilog-A model, compiled for ngspice's OSDI loader
model: build/model/sibrail.osdi

build/model/sibrail.osdi: model/sibrail.va
	@mkdir -p build/model
	openvaf model/sibrail.va -o $@

# ---------------------------------------------------------------- README curves
# The input stage alone at tt and at the narrow overlap (ss, -40 C, 3.0 V),
# and the open-loop bandwidth of the amplifier at tt.
tail-sweep: venv layout
	signoff extract signoff/sibrail_layout.toml sibrail_input
	$(MAKE) --no-print-directory block DECK=input_tail CORNER=tt EXTRACTED=1
	$(MAKE) --no-print-directory block DECK=input_tail CORNER=ss_cold EXTRACTED=1
	python3 -m measure.plots tail doc/input_tail.png \
	    "tt 3.3 V=build/blocks/input_tail/tt_extracted/input_tail.txt" \
	    "ss -40 C 3.0 V=build/blocks/input_tail/ss_cold_extracted/input_tail.txt"

# The model bench at every corner, each at its own supply: the extracted
# amplifier's bandwidth and phase margin across common mode with the model's.
# The agreement row holds at tt alone, so signoff sim reports the other
# corners as misses and exits 1; the curve is drawn all the same, and its
# script fails on a run that left no figures.
MODEL_RUNS := build/model/corners/spec/model

bandwidth-curve: venv layout model
	-signoff sim signoff/sibrail.toml model -j 2 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot \
	    --out build/model/corners
	python3 -m measure.plots bandwidth doc/bandwidth.png \
	    "tt 3.3 V=$(MODEL_RUNS)/tt" "ss -40 C 3.0 V=$(MODEL_RUNS)/ss_cold" \
	    "ss 125 C 3.0 V=$(MODEL_RUNS)/ss_hot" "ff -40 C 5.5 V=$(MODEL_RUNS)/ff_cold" \
	    "ff 125 C 5.5 V=$(MODEL_RUNS)/ff_hot"

# ---------------------------------------------------------------- model benches
# The sign-off benches on the model, with the parameters that the model
# bench fits at tt, for the datasheet's comparison with the transistors
model-benches: venv layout model
	signoff sim signoff/sibrail.toml model --corner tt --out build/model/fit
	@mkdir -p build/model/tt
	cp build/model/fit/spec/model/tt/sibrail_model.spice build/model/tt/sibrail.spice
	signoff sim benches/modelled.toml ac offset wakeup supply buffer --corner tt --out build/model/benches

# ---------------------------------------------------------------- corner crossings
# The crossings that the locked corners skip, the bias current 20 % off at
# the hot corners, the enable pulse, and the fold bench at all of these, on
# the extraction of the drawn amplifier. Each group leaves its table in
# build/crossings/GROUP/spec/table.md.
CROSS     := signoff sim benches/crossings.toml
CROSS_ALL := ss_cold_5v5,ff_hot_3v0,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot,sf_cold,sf_hot,fs_cold,fs_hot,ss_hot_ib1u6,ss_hot_ib2u4,ff_hot_ib1u6,ff_hot_ib2u4

crossings: venv layout
	$(CROSS) offset wakeup buffer --samples 0 --corner ss_cold_5v5,ff_hot_3v0 --out build/crossings/supply
	$(CROSS) ac wakeup --corner ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot --out build/crossings/passives
	$(CROSS) ac buffer --corner sf_cold,sf_hot,fs_cold,fs_hot --out build/crossings/skew
	$(CROSS) ac buffer wakeup --corner ss_hot_ib1u6,ss_hot_ib2u4,ff_hot_ib1u6,ff_hot_ib2u4 --out build/crossings/ibias
	$(CROSS) enpulse --corner ss_cold,ff_hot --at pulse=100e-9,2e-6 --out build/crossings/enpulse
	$(CROSS) startup --corner ss_cold,ff_hot --out build/crossings/startup
	$(CROSS) fold --corner $(CROSS_ALL) --out build/crossings/fold

# ---------------------------------------------------------------- crossover distortion
# The model bench fits the Verilog-A model at three corners and both supply
# ends, and each fit runs as a unity-gain buffer on a 1 kHz and a 20 kHz sine.
# The tt fit at 3.3 V runs the buffer bench's triangle, held against the
# transistors' own run. A run that fails is a row of build/crossover/crossover.md,
# and the target fails once that table and doc/crossover.png are written.
XO        := build/crossover
XO_FITS   := tt_vdd_3.0 tt_vdd_5.5 ss_hot_vdd_3.0 ss_hot_vdd_5.5 ff_cold_vdd_3.0 ff_cold_vdd_5.5
XO_SINES  := $(foreach fit,$(XO_FITS),$(fit)_1k $(fit)_20k)
XO_HELD   := tt_vdd_3.3_triangle

.PHONY: crossover $(XO_SINES:%=crossover-%) crossover-$(XO_HELD)

crossover: venv layout build/model/sibrail.osdi
	@rm -rf $(XO); mkdir -p $(XO)
	signoff sim signoff/sibrail.toml model -j 2 --corner tt,ss_hot,ff_cold --at vdd=3.0,5.5 \
	    --out $(XO)/fits/sine > $(XO)/fits_sine.log 2>&1 || echo "model bench failed, see $(XO)/fits_sine.log"
	signoff sim signoff/sibrail.toml model --corner tt --at vdd=3.3 \
	    --out $(XO)/fits/triangle > $(XO)/fits_triangle.log 2>&1 || echo "model bench failed, see $(XO)/fits_triangle.log"
	signoff sim signoff/sibrail.toml buffer --corner tt \
	    --out $(XO)/transistors > $(XO)/transistors.log 2>&1 || echo "buffer bench failed, see $(XO)/transistors.log"
	$(MAKE) --no-print-directory -j 2 $(XO_SINES:%=crossover-%) crossover-$(XO_HELD)
	@python3 -m measure.crossover $(XO_SINES:%=$(XO)/runs/%) \
	    --held $(XO)/runs/$(XO_HELD) $(XO)/transistors/spec/buffer/tt \
	    --table $(XO)/crossover.md --png doc/crossover.png; \
	status=$$?; echo; cat $(XO)/crossover.md; exit $$status

# Each run takes the model bench's sibrail_model.spice, the fitted card in a
# sibrail subcircuit. A run without it, or whose ngspice fails, leaves the
# cause in its run.log for the table.
$(XO_SINES:%=crossover-%) crossover-$(XO_HELD): crossover-%:
	@run=$*; fit=$${run%_*}; stimulus=$${run##*_}; dir=$(XO)/runs/$$run; \
	mkdir -p $$dir; printf 'set ngbehavior=hsa\n' > $$dir/.spiceinit; \
	card=$$(ls $(CURDIR)/$(XO)/fits/*/spec/model/$$fit/sibrail_model.spice 2>/dev/null | head -n 1); \
	if [ -z "$$card" ]; then echo "error: no fitted card for $$fit" > $$dir/run.log; exit 0; fi; \
	{ echo "* $$fit, $$stimulus"; \
	  echo ".param vdd=$${fit#*_vdd_}"; \
	  if [ $$stimulus != triangle ]; then echo ".param freq=$$stimulus"; fi; \
	  echo ".include $$card"; \
	  echo ".control"; echo "pre_osdi $(CURDIR)/build/model/sibrail.osdi"; echo ".endc"; } > $$dir/case.spice; \
	deck=sine; if [ $$stimulus = triangle ]; then deck=triangle; fi; \
	echo "crossover: $$run"; \
	cd $$dir && ngspice -b $(CURDIR)/benches/crossover/$$deck.sp > run.log 2>&1 || echo "ngspice exited with status $$?" >> run.log

# ---------------------------------------------------------------- block decks
# make block DECK=bias_block CORNER=ss_cold [VDD=5.5] [IBIAS=2.4u] runs
# benches/blocks/DECK.sp in build/blocks/DECK/CORNER with a corner.spice
# written for it. A run with VDD or IBIAS set gets a folder of its own.
# EXTRACTED=1 gives a deck that includes input.spice the extraction of the
# drawn input stage (signoff extract) in place of its schematic.
INPUT_NETLIST = $(if $(EXTRACTED),build/extracted/sibrail_input.spice,spice/sibrail_input.spice)

block:
	@set -- $(corner_$(CORNER)); test -n "$$1" || { echo "unknown corner $(CORNER)"; exit 2; }; \
	dir=build/blocks/$(DECK)/$(CORNER)$(if $(VDD),_$(VDD)V)$(if $(IBIAS),_$(IBIAS)A)$(if $(EXTRACTED),_extracted); mkdir -p $$dir; \
	test -f $(INPUT_NETLIST) || { echo "no $(INPUT_NETLIST)"; exit 2; }; \
	echo ".include $(CURDIR)/$(INPUT_NETLIST)" > $$dir/input.spice; \
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $$dir/.spiceinit; \
	{ echo "* corner $(CORNER)"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  echo ".include $(MODELS)/parameters_fet_$$1.spice"; \
	  echo ".include $(MODELS)/parameters_res_$$2.spice"; \
	  echo ".include $(MODELS)/parameters_cap_$$3.spice"; \
	  for part in global fet diodes resistors capacitors; do echo ".include $(MODELS)/models_$$part.spice"; done; \
	  echo ".option scale=1e-6"; \
	  echo ".temp $$4"; echo ".param vdd=$${VDD:-$$5} ibias=$${IBIAS:-2u}"; } > $$dir/corner.spice; \
	cd $$dir && ngspice -b $(CURDIR)/benches/blocks/$(DECK).sp 2>&1 | tee run.log | grep -E '^[a-z_0-9]+ *= ' ; \
	! grep -qiE '^error|fatal|singular|timestep too small' run.log

# ---------------------------------------------------------------- headroom table
# The headroom deck on the schematic at every corner, each at its own supply,
# with IBIAS 20 % low, nominal and 20 % high, two runs at a time. The table
# gives the least margin over Vdsat of each fold device against its budget,
# and the target fails if a run is missing or a margin is short.
HEADROOM_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
HEADROOM_BIASES  := 1.6u 2u 2.4u
HEADROOM_RUNS    := $(foreach corner,$(HEADROOM_CORNERS),$(foreach bias,$(HEADROOM_BIASES),$(corner)-$(bias)))
HEADROOM_DIRS    := $(foreach run,$(HEADROOM_RUNS),build/blocks/headroom/$(subst -,_,$(run))A)

.PHONY: headroom-table $(HEADROOM_RUNS:%=headroom-%)

headroom-table: venv
	@rm -rf $(HEADROOM_DIRS); status=0; \
	$(MAKE) --no-print-directory -k -j 2 $(HEADROOM_RUNS:%=headroom-%) || status=1; \
	python3 -m measure.headroom $(HEADROOM_DIRS) || status=1; exit $$status

$(HEADROOM_RUNS:%=headroom-%): headroom-%:
	@run=$*; mkdir -p build/blocks; \
	$(MAKE) --no-print-directory block DECK=headroom CORNER=$${run%-*} IBIAS=$${run##*-} \
	    > build/blocks/headroom-$$run.log 2>&1 || { cat build/blocks/headroom-$$run.log; exit 1; }

# ---------------------------------------------------------------- datasheet
# Every datasheet bench at tt and the four extreme corners on the extraction
# of the drawn amplifier, the noise bench on the schematic, and 300 offset
# samples at tt. Two simulations run at a time. A bench that fails leaves its
# log in build/datasheet and its figures marked in the table, and the target
# fails once the table and the curves are written.
DS         := build/datasheet
DS_SIM     := signoff sim benches/datasheet.toml -j 2
DS_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
DS_TT      := $(DS)/extracted/spec

.PHONY: datasheet datasheet-curves

datasheet: venv layout
	@rm -rf $(DS); mkdir -p $(DS); status=0; \
	run() { log=$$1; shift; echo "$$*"; "$$@" > $(DS)/$$log.log 2>&1 || { echo "failed, see $(DS)/$$log.log"; status=1; }; }; \
	run extracted $(DS_SIM) ac swing slew rejection wakeup offset --corner $(DS_CORNERS) --out $(DS)/extracted; \
	run supply $(DS_SIM) supply --corner $(DS_CORNERS) --at vdd=3.0,3.3,4.0,5.0,5.5 --out $(DS)/supply; \
	run enable $(DS_SIM) enable --corner $(DS_CORNERS) --at vdd=3.0,5.5 --out $(DS)/enable; \
	run noise $(DS_SIM) noise --corner $(DS_CORNERS) --schematic --out $(DS)/noise; \
	run offset signoff sim signoff/sibrail.toml offset -j 2 --corner tt --samples 300 --out $(DS)/offset; \
	run open_loop python3 -m measure.curves open_loop doc/open_loop.png $(DS_TT)/ac/tt/ac_50.raw --label "tt, extracted"; \
	run offset_histogram python3 -m measure.curves offset_histogram doc/offset_histogram.png $(DS)/offset/spec/offset \
	    $(DS_TT)/offset/tt --label "tt, extracted"; \
	run wakeup python3 -m measure.curves wakeup doc/wakeup.png $(DS_TT)/wakeup/tt --label "tt, extracted"; \
	run step python3 -m measure.curves step doc/step.png $(DS_TT)/slew/tt --label "tt, extracted"; \
	python3 -m measure.datasheet table $(DS) --samples $(DS)/offset/spec/offset \
	    --out $(DS)/characteristics.md || status=1; \
	echo; cat $(DS)/characteristics.md; \
	$(MAKE) --no-print-directory datasheet-curves || status=1; exit $$status

# ---------------------------------------------------------------- datasheet curves
# Phase margin and buffer overshoot against load capacitance at tt and
# ff_hot, the buffer-use phase margin at ff_hot with IBIAS 2 uA and 1.6 uA,
# and both supply rejections at tt. SCHEMATIC=1 runs the schematic instead
# of the extraction and leaves its runs and curves in build/curves_schematic,
# so the committed curves in doc/ stay those of the extraction.
CURVES         := build/curves$(if $(SCHEMATIC),_schematic)
CURVES_SIM     := signoff sim benches/datasheet.toml -j 2 $(if $(SCHEMATIC),--schematic)
CURVES_NETLIST := $(if $(SCHEMATIC),schematic,extracted)
CURVES_PNG     := $(if $(SCHEMATIC),$(CURVES),doc)
LOADS          := 10p,22p,47p,100p

datasheet-curves: venv layout
	@rm -rf $(CURVES); mkdir -p $(CURVES); status=0; \
	run() { log=$$1; shift; echo "$$*"; "$$@" > $(CURVES)/$$log.log 2>&1 || { echo "failed, see $(CURVES)/$$log.log"; status=1; }; }; \
	run load $(CURVES_SIM) load_margin load_step --corner tt,ff_hot --at cload=$(LOADS) --out $(CURVES)/load; \
	run buffer $(CURVES_SIM) buffer_margin --corner ff_hot --at ibias=2u,1.6u --out $(CURVES)/buffer; \
	run rejection $(CURVES_SIM) rejection --corner tt --out $(CURVES)/rejection; \
	run load_table python3 -m measure.datasheet loads $(CURVES)/load --out $(CURVES)/load.md; \
	run buffer_table python3 -m measure.datasheet buffers $(CURVES)/buffer --out $(CURVES)/buffer.md; \
	run rejection_figures python3 -m measure.datasheet rejection $(CURVES)/rejection/spec/rejection/tt; \
	run load_curve python3 -m measure.curves load $(CURVES_PNG)/load.png $(CURVES)/load \
	    --label "$(CURVES_NETLIST), make datasheet-curves"; \
	run rejection_curve python3 -m measure.curves rejection $(CURVES_PNG)/rejection.png \
	    $(CURVES)/rejection/spec/rejection/tt --label "tt, $(CURVES_NETLIST), make datasheet-curves"; \
	for table in load buffer; do echo; cat $(CURVES)/$$table.md 2>/dev/null; done; \
	echo; cat $(CURVES)/rejection_figures.log; exit $$status
