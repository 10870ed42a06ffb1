PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CONFIG := signoff/chargepump.toml

# runs a stage and prints its seconds, for the budget table
timed = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all test netlists layouts check-geometry signoff pytest pending env sink-dc sink-dc-flat sink-dc-short-cascode \
	source-dc trim-dc model-range pelgrom pelgrom-check sizing sizing-check sizing-mc bias-startup refs-dc refs-mc opamp-ac clean

all: netlists layouts signoff

test: netlists layouts check-geometry pelgrom-check sizing-check pytest signoff pending

env:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set; it must name the folder that holds sky130A"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech" || { echo "PDK_ROOT=$$PDK_ROOT has no sky130A/libs.tech"; exit 1; }
	@for tool in signoff ngspice magic netgen klayout; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool is not on PATH"; exit 1; }; done

$(VENV)/installed: pyproject.toml
	@$(call timed,$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet --disable-pip-version-check -e . && touch $@,venv)

netlists: env $(VENV)/installed
	@$(call timed,$(PY) -m kaot.build netlists $(BUILD),netlists)

layouts: env $(VENV)/installed
	@$(call timed,$(PY) -m kaot.build layouts $(BUILD),layouts)

# checks the GDS already in $(BUILD)/gds without building it, for every cell in kaot.cells CELLS
check-geometry: $(VENV)/installed
	@$(call timed,$(PY) -m kaot.geometry $(BUILD)/gds,check-geometry)

# threshold mismatch constant of both thick-oxide devices under the kit's tt_mm models, one ngspice run
# each and both at once. pelgrom writes kaot/chargepump/pelgrom.toml, and pelgrom-check measures again
# into $(BUILD)/pelgrom and compares the figures with that file
pelgrom: env $(VENV)/installed
	@$(call timed,$(PY) -m kaot.chargepump.pelgrom --build $(BUILD),pelgrom)

pelgrom-check: env $(VENV)/installed
	@$(call timed,$(PY) -m kaot.chargepump.pelgrom --check --build $(BUILD),pelgrom-check)

# Monte Carlo of the sized core and one trim unit under tt_mm, against the sizing's predicted sigma and
# systematic error at tt 27 C and -40 C; not part of test. Two ngspice runs at once, one thread each
sizing-mc: env $(VENV)/installed
	@$(call timed,$(PY) -m kaot.chargepump.montecarlo --build $(BUILD)/montecarlo,sizing-mc)

# power-up transients of kaot_cp_bias with the sink, source and trim at every run, the operating
# points from forced starts and the loop through IREF broken at VCASN; not part of test.
# Two ngspice runs at once, one thread each
bias-startup: env netlists
	@$(call timed,$(PY) -m kaot.chargepump.startup --build $(BUILD)/bias-startup --netlists $(BUILD)/netlist,bias-startup)

# Monte Carlo of IUP - IDN through the built bias, sink, source and trim at code 16, against the same
# predictions; not part of test. One ngspice run of 100 copies, one thread
refs-mc: env netlists
	@$(call timed,$(PY) -m kaot.chargepump.montecarlo --refs --netlists $(BUILD)/netlist --build $(BUILD)/refs-mc,refs-mc)

# the charge-pump sizing: sizing writes the sink, source, trim and switch entries of
# kaot/chargepump/sizes.json, and sizing-check sizes again and fails when that file differs
SIZING_JOBS ?= 2

sizing: env $(VENV)/installed
	@$(call timed,$(PY) -m kaot.chargepump.sizing --build $(BUILD)/sizing --jobs $(SIZING_JOBS),sizing)

sizing-check: env $(VENV)/installed
	@$(call timed,$(PY) -m kaot.chargepump.sizing --check --build $(BUILD)/sizing --jobs $(SIZING_JOBS),sizing-check)

# saturation margins of the sink, source and trim on their schematics with the cascode gates that
# kaot_cp_bias makes, at the runs of the sizing, against the sizing's windows; two ngspice runs at once
refs-dc: env netlists
	@$(call timed,$(PY) -m kaot.chargepump.refs --netlists $(BUILD)/netlist --build $(BUILD)/refs-dc --jobs 2,refs-dc)

# loop gain of kaot_cp_opamp through Tian's probe between OUT and INN, with the built bias, sink,
# source and trim and plain steering switches, at every run, VCTRL 0.8 V to 2.5 V, four switch states
# and codes 16 and 31, and the dummy node's error at every DC point; two ngspice runs at once
opamp-ac: env netlists
	@$(call timed,$(PY) -m kaot.chargepump.opampac --netlists $(BUILD)/netlist --build $(BUILD)/opamp-ac --jobs 2,opamp-ac)

# make-before-break overlap, delay and UP/DN skew of kaot_cp_switch's schematic at the runs of the
# sizing; not part of test. Two ngspice runs at once, one thread each
.PHONY: switch-tran
switch-tran: env netlists
	@$(call timed,$(PY) -m kaot.chargepump.switchtran --netlists $(BUILD)/netlist --build $(BUILD)/switch-tran --jobs 2,switch-tran)

pytest: $(VENV)/installed
	@$(call timed,$(PY) -m pytest -q,pytest)

signoff: env
	@$(call timed,signoff run $(CONFIG),signoff)

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

# corner and temperature of each DC run, and the supply of each corner; note that in this kit
# the fs section is slow N and fast P for the g5v0d10v5 devices, the opposite of its header comment
DC_RUNS := tt_27 ss_85 ff_-40 sf_85 fs_-40 tt_-40 tt_85
CORNER_VDD := tt:3.3 ss:3.0 ff:3.6 sf:3.0 fs:3.0
DC_SIZES := kaot/chargepump/sizes.json
SINK_FIGURES := iout_0p8_ua iout_1p65_ua iout_2p5_ua change_0p8_pct change_2p5_pct \
	mirror_margin_0p8_v mirror_margin_1p65_v reference_margin_v cascode_margin_0p8_v \
	rout_mohm rout_estimate_mohm compliance_v
SHORT_CASCODE_FIGURES := iout_0p8_ua iout_1p65_ua iout_2p5_ua change_0p8_pct change_2p5_pct
SOURCE_FIGURES := vdd_v vcasp_v iout_0p8_ua iout_1p65_ua iout_2p5_ua change_0p8_pct change_2p5_pct \
	mirror_margin_2p5_v mirror_margin_1p65_v reference_margin_v cascode_margin_2p5_v \
	rout_mohm rout_estimate_mohm compliance_v
TRIM_CODES := $(shell seq -w 0 31)
TRIM_FIGURES := vdd_v vbp_v vcasp_v vcasn_v vtrim_c00_v vtrim_c31_v idn_na \
	$(foreach code,$(TRIM_CODES),iup_c$(code)_na iout_c$(code)_na) \
	$(foreach code,$(filter-out 00,$(TRIM_CODES)),step_c$(code)_na step_c$(code)_pct) balance_c16_pct \
	margin_b0_v margin_b1_v margin_b2_v margin_b3_v margin_b4_v drop_b0_mv drop_b1_mv drop_b2_mv drop_b3_mv drop_b4_mv \
	unit_vth_v mirror_vth_v mirror_id_na unit_hand_na unit_ratio \
	cascode_vtrim_2p5_v cascode_vout_2p5_v cascode_vcasp_2p5_v cascode_vds_2p5_v cascode_vdsat_2p5_v \
	cascode_margin_2p5_v iup_c16_2p5_na
MODELS = $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# lines by which ngspice reports a failed deck, which it still ends with exit status 0, and the singular
# matrix of a floating node, after which it still prints figures
SPICE_ERRORS := ^ *((Error|ERROR|Fatal|FATAL)\b|error:)|aborted|interrupted due to error|Undefined parameter|Unable to open|Too (few|many) parameters|singular matrix

# runs deck $(1) once per corner in $(BUILD)/$(2)/CORNER_TEMPERATURE, then prints figures $(3) by run.
# Each run's conditions.spice holds the models, the temperature and the parameter vdd of its corner,
# which a deck without a supply leaves unused, and the parameters vcasn and vcasp, the middle of the
# run's cascode-gate windows in $(DC_SIZES). A run without a window there stops make.
# a failed run, an error line or a missing or non-numeric figure stops make, because ngspice exits 0
# when a measure or a deck fails
define dc_runs
@for run in $(DC_RUNS); do \
	folder=$(BUILD)/$(2)/$$run; mkdir -p $$folder; \
	vdd=; for pair in $(CORNER_VDD); do [ "$${pair%%:*}" = "$${run%_*}" ] && vdd=$${pair#*:}; done; \
	test -n "$$vdd" || { echo "no supply for the corner of run $$run in CORNER_VDD"; exit 1; }; \
	bias=$$($(PY) -c 'import json, sys; from kaot.chargepump.sizing import bias_targets; print("%g %g" % bias_targets(json.load(open(sys.argv[1])), sys.argv[2]))' \
		$(DC_SIZES) $$run 2> $$folder/bias.err) || \
		{ echo "no cascode-gate targets for run $$run in $(DC_SIZES): $$(sed -n '$$s/^[A-Za-z_.]*: //p' $$folder/bias.err)"; exit 1; }; \
	printf '.lib %s %s\n.temp %s\n.param vdd=%s\n.param vcasn=%s vcasp=%s\n' "$(MODELS)" $${run%_*} $${run#*_} $$vdd $$bias \
		> $$folder/conditions.spice; \
	(cd $$folder && ngspice -b $(CURDIR)/$(1) > run.out 2>&1) || { echo "ngspice failed, see $$folder/run.out"; exit 1; }; \
	if grep -Eq '$(SPICE_ERRORS)' $$folder/run.out; then echo "ngspice reported an error in $$folder/run.out"; exit 1; fi; \
	for figure in $(3); do \
		grep -Eq "^$$figure *= +-?[0-9.]+e[-+][0-9]+$$" $$folder/run.out || { echo "$$figure missing from $$folder/run.out"; exit 1; }; \
	done; \
done
@printf '%-22s' figure; for run in $(DC_RUNS); do printf '%11s' $$run; done; echo
@for figure in $(3); do \
	printf '%-22s' $$figure; \
	for run in $(DC_RUNS); do printf '%11.5g' $$(sed -n "s/^$$figure *= *//p" $(BUILD)/$(2)/$$run/run.out); done; \
	echo; \
done
endef

sink-dc: env netlists
	$(call dc_runs,benches/sink_dc.sp,sink-dc,$(SINK_FIGURES))

sink-dc-flat: env $(VENV)/installed
	$(call dc_runs,benches/sink_dc_flat.sp,sink-dc-flat,$(SINK_FIGURES))

sink-dc-short-cascode: env $(VENV)/installed
	$(call dc_runs,benches/sink_dc_short_cascode.sp,sink-dc-short-cascode,$(SHORT_CASCODE_FIGURES))

source-dc: env netlists
	$(call dc_runs,benches/source_dc.sp,source-dc,$(SOURCE_FIGURES))

# the deck keeps going past a failed let or alter and may still print every figure, so any error fails
trim-dc: env netlists
	$(call dc_runs,benches/trim_dc.sp,trim-dc,$(TRIM_FIGURES))

# sizes at both edges of the model bins, as device:W:L in um, and whether ngspice finds a bin;
# the limits in kaot/tech/rules.py come from this run
MODEL_EDGES := nfet:0.415:1 nfet:0.42:1 nfet:1010:1 nfet:1020:1 nfet:10:20.2 nfet:10:20.25 \
	pfet:0.415:1 pfet:0.42:1 pfet:1010:1 pfet:1020:1 pfet:10:20.2 pfet:10:20.25

model-range: env
	@for edge in $(MODEL_EDGES); do \
		device=$${edge%%:*}; rest=$${edge#*:}; w=$${rest%%:*}; l=$${rest#*:}; \
		folder=$(BUILD)/model-range/$$device-$$w-$$l; mkdir -p $$folder; \
		printf '.lib %s tt\n.subckt dut_model d g s b\nx0 d g s b sky130_fd_pr__%s_g5v0d10v5 W=%s L=%s mult=1 m=1\n.ends\n' \
			"$(MODELS)" $$device $$w $$l > $$folder/conditions.spice; \
		(cd $$folder && ngspice -b $(CURDIR)/benches/model_range.sp > run.out 2>&1); \
		if grep -q "could not find a valid modelname" $$folder/run.out; then verdict="no model bin"; \
		elif grep -Eq "^id_ua *= +-?[0-9.]+e[-+][0-9]+$$" $$folder/run.out; then verdict="bin found"; \
		else echo "$$folder/run.out holds neither a current nor a missing-bin error"; exit 1; fi; \
		printf '%-5s W = %-6s L = %-6s %s\n' $$device $$w $$l "$$verdict"; \
	done

clean:
	rm -rf $(BUILD)

# capacitance of kaot_ctest from a netlist, by default the extracted one, at the seven runs of the DC
# benches. The specification's ss corner takes high and its ff corner low resistance and capacitance,
# which the kit pairs with typical transistors only, in its hh and ll sections. The cell holds no
# transistor, so those sections stand in for ss and ff here.
.PHONY: ctest-extract ctest-cap
CAP_RUNS := $(DC_RUNS)
CAP_SECTIONS := tt:tt ss:hh ff:ll sf:sf fs:fs
CTEST_NETLIST := $(BUILD)/extracted/kaot_ctest.spice
CTEST_FIGURES := c_top_pf c_top_bot_pf c_top_sub_ff c_bot_sub_ff

ctest-extract: env netlists layouts
	@signoff extract $(CONFIG) kaot_ctest

ctest-cap: env
	@netlist="$(abspath $(CTEST_NETLIST))"; \
	test -s "$$netlist" || { echo "no netlist at $(CTEST_NETLIST); make ctest-extract writes the extracted one"; exit 1; }; \
	{ grep -Eq '^\.subckt +kaot_ctest +TOP +BOT *$$' "$$netlist" && grep -Eq '^\.ends' "$$netlist"; } || \
		{ echo "$(CTEST_NETLIST) holds no whole subcircuit kaot_ctest TOP BOT"; exit 1; }; \
	grep -Eiq '^x[^ ]* +[^ ]+ +[^ ]+ +sky130_fd_pr__cap_mim_m3_1 ' "$$netlist" || \
		{ echo "$(CTEST_NETLIST) holds no sky130_fd_pr__cap_mim_m3_1"; exit 1; }; \
	for run in $(CAP_RUNS); do \
		folder=$(BUILD)/ctest-cap/$$run; mkdir -p $$folder; \
		section=; for pair in $(CAP_SECTIONS); do [ "$${pair%%:*}" = "$${run%_*}" ] && section=$${pair#*:}; done; \
		test -n "$$section" || { echo "no model section for the corner of run $$run in CAP_SECTIONS"; exit 1; }; \
		printf '.lib %s %s\n.temp %s\n.include "%s"\n' "$(MODELS)" $$section $${run#*_} "$$netlist" > $$folder/conditions.spice; \
		(cd $$folder && ngspice -b $(CURDIR)/benches/ctest_cap.sp > run.out 2>&1) || { echo "ngspice failed, see $$folder/run.out"; exit 1; }; \
		if grep -Eq '$(SPICE_ERRORS)' $$folder/run.out; then echo "ngspice reported an error in $$folder/run.out"; exit 1; fi; \
		for figure in $(CTEST_FIGURES); do \
			grep -Eq "^$$figure *= +-?[0-9.]+e[-+][0-9]+$$" $$folder/run.out || { echo "$$figure missing from $$folder/run.out"; exit 1; }; \
		done; \
	done
	@printf '%-22s' figure; for run in $(CAP_RUNS); do printf '%11s' $$run; done; echo
	@for figure in $(CTEST_FIGURES); do \
		printf '%-22s' $$figure; \
		for run in $(CAP_RUNS); do printf '%11.5g' $$(sed -n "s/^$$figure *= *//p" $(BUILD)/ctest-cap/$$run/run.out); done; \
		echo; \
	done
