# Gwadder: bias generator IP for CMOS image sensor column readout, SKY130.
#   make typ     the whole circuit at typical, one run: start-up, the trim search (SystemVerilog in ngspice
#                through d_cosim and Verilator), every tap loaded; prints slope error, code, cycles, taps 1-6
#                and the supply current once the taps are up
#   make test    builds everything, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending
#   make gmid    gm/ID tables of the kit devices (build/gmid)
#   make trim    all-code DC sweep of master and trim resistor, SRCH low and high, at tt, ss, ff: the 32
#                currents, smallest and largest step, the half step (the search's delta), the ideal search's code
#   make cal-pd  the cal bench at tt with a PD pulse during the search's first ramp (design-review R7)
#   make cal-mc  the cal bench at ss and ff, 10 mismatch samples each, seed 1: each sample's code and slope (R16)
#   make cal-slow  the cal bench at ff with a 1 ms supply ramp: its code and slope (design-review R21)
#   make plots   the datasheet's plots (docs/img) from the logs of make test and make trim, and the
#                model's (model/plots.py) from make model
#   make corners every row bench at tt, ss and ff through signoff sim (no mismatch), with the table
#   make mc      the fixed-seed mismatch runs: 200 samples at tt of taps (err12_pct) and comp (offset_mv)
#   make core    draws the splitter core (build/gds/splitter.gds) and signs it off alone (signoff/core.toml)
#   make layout-png  docs/img/layout.png, a picture of the drawn core and output cells at one scale
#   make outcells  draws the three output cells (build/gds/outcell*.gds) and signs them off alone (signoff/outcell.toml)
#   make outcells-png  docs/img/outcells.png, a picture of the three drawn output cells
#   make outcells-plot  docs/img/outcell_copy.png, each column copy's error over its drain voltage on the extracted cells
#   make gradient  each tap's error per mV/mm of a linear V_T gradient in x and y and per mV of a bowl, read
#                from the drawn core's GDS (layout/gradient.py, with $PYTHON_EXE; design-review R28, R31)
#   make gradient-png  docs/img/gradient.png, every tap's placement figure at tt, ss, ff from make core's run
#   make logic   the trim logic in Icarus: the self-checking bench over tests/cases/logic_cases.txt
#                (failures) and the reset test (unknowns), through signoff sim (build/logic)
#   make flow    trim_sar through the stock OpenROAD flow with sky130_fd_sc_hd (flow/run.sh, signoff's
#                bench flow): routing and antenna violations, worst setup and hold slack at ss and ff
#   make flow-png  docs/img/flow_routed.png, the routed trim_sar from make flow's run
#   make model   fits the model (model/) at tt, ss and ff, each at 0, 35 and 70 C, from its block runs
#                (bench model_fit, every tap's noise): parameter files build/model/CORNER_T.json
#   make query CORNER=ss TEMP=70 TAP=12   that tap's predicted ratio error and integrated noise at the
#                code the model's search reaches there (after make model; TEMP 0..70 C, TAP 1..12);
#                with TRIM_TEMP=27 also its drift from a trim at 27 C with the code held, and tracked
#                (the TRK events, design-review R27)
SHELL := /bin/bash
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
# The PD pulse of make cal-pd: 0.8 us between two clock edges during the first ramp, B4's trial (RST_N
# is released at trel = 59.5 us at tt and ff, 60.5 us at ss; the first ramp runs from its release at
# 66 us (67 us at ss) to its strobe at 74 us (75 us)). The search restarts on the 50th rising edge
# after PD falls (118 us) and ends 90 edges later; textra lengthens the run by that much.
CAL_PD_AT ?= 68.1u
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OUTCELL_GDS := build/gds/outcell.gds build/gds/outcell_mid.gds build/gds/outcell_low.gds

.PHONY: all typ test gmid trim cosim cal-pd cal-mc cal-slow plots corners mc core layout-png outcells outcells-png outcells-plot gradient gradient-png clean logic flow flow-png model query

all: gmid cosim build/gds/splitter.gds $(OUTCELL_GDS)

gmid: build/gmid/.done
build/gmid/.done: gmid/sweep.py
	python3 gmid/sweep.py build/gmid
	touch $@

cosim: build/cosim/trim_cosim.so
build/cosim/trim_cosim.so: rtl/trim_sar.sv rtl/trim_cosim.v scripts/build_cosim.sh
	bash scripts/build_cosim.sh

# One cal run at tt: scripts/one_run.py pins every variant that rows on cal ask for (an `at` value, a
# samples set) to the deck's own default, and the recipe checks that exactly one run was made. It
# builds every GDS that a layout key of signoff/gwadder.toml names (LAYOUT_GDS, read from the file,
# design-review R37) and the d_cosim library.
LAYOUT_GDS := $(shell grep -oE 'build/gds/[A-Za-z0-9_]+\.gds' signoff/gwadder.toml | sort -u)
typ: cosim $(LAYOUT_GDS)
	@opts=$$(python3 scripts/one_run.py signoff/gwadder.toml cal) || exit 1; \
	echo "$(SIGNOFF) sim signoff/gwadder.toml cal --corner tt --out build/typ $$opts"; \
	$(SIGNOFF) sim signoff/gwadder.toml cal --corner tt --out build/typ $$opts; rc=$$?; \
	runs=$$(ls -d build/typ/spec/cal/*/ 2>/dev/null | wc -l); \
	if [ "$$runs" -ne 1 ]; then echo "make typ: $$runs runs of cal, not one" >&2; exit 1; fi; \
	log=$$(ls build/typ/spec/cal/*/run.log); \
	echo "--- make typ: the cal bench at tt ($$log):"; \
	grep -E '^(slope_err_pct|untrimmed_err_pct|code|cycles|idd_ua|tap[0-9]+_ua|tap3_err_pct|tap3_settle_pct) = ' $$log; \
	exit $$rc

trim:
	$(SIGNOFF) sim signoff/gwadder.toml trim_sweep --corner tt,ss,ff -j 3 --out build/trim
	@for corner in tt ss ff; do \
	  echo "--- make trim: all 32 codes at $$corner (build/trim/spec/trim_sweep/$$corner/run.log):"; \
	  grep -E '^(im[0-9]+_ua|step_min_lsb|step_max_lsb|half_min_lsb|half_max_lsb|half_ratio_min|half_ratio_max|itarget_ua|code_target|code_search|err_search_pct|spare_low|spare_high) = ' \
	    build/trim/spec/trim_sweep/$$corner/run.log; \
	done

cal-pd: cosim
	$(SIGNOFF) sim signoff/gwadder.toml cal --corner tt --out build/cal_pd \
	  --at tpd=$(CAL_PD_AT) --at wpd=0.8u --at textra=80u || true
	@echo "--- make cal-pd: the search restarts after PD; its code must equal make typ's (cal_cycles and"
	@echo "    tap3_settle count the aborted ramps here and are not judged by this run):"
	@grep -E '^(slope_err_pct|code|cycles) = ' build/cal_pd/spec/cal/*/run.log

# The benches of the specification's rows and the project's own (not the block benches).
ROW_BENCHES := cal comp taps remote noise startup pdrelease openloop limitcycle pdown cosim_check psr
corners: cosim
	$(SIGNOFF) sim signoff/gwadder.toml $(ROW_BENCHES) --corner tt,ss,ff --samples 0 --out build/corners -j $(JOBS)
	@echo "--- make corners: every row bench at tt, ss, ff (build/corners/spec/table.md):"
	@cat build/corners/spec/table.md

# 200 fixed-seed samples at tt (design-review R9); signoff's seeds are fixed unless --seed is given.
mc: cosim cal-mc
	$(SIGNOFF) sim signoff/gwadder.toml taps comp --corner tt --samples 200 --out build/mc -j $(JOBS)
	@echo "--- make mc: 200 samples at tt (build/mc/spec/table.md):"
	@cat build/mc/spec/table.md

# Mismatch: cal's rows have no samples of their own, so --samples adds one nameless row of 10 samples
# (seeds 10001..10010 with --seed 1) beside the plain run; each sample's figures are in its run.log.
cal-mc: cosim
	$(SIGNOFF) sim signoff/gwadder.toml cal --corner ss,ff --samples 10 --seed 1 -j $(JOBS) --out build/cal_mc; rc=$$?; \
	echo "--- make cal-mc: code and trimmed slope of each sample (build/cal_mc/spec/cal/*/run.log):"; \
	for log in build/cal_mc/spec/cal/*/run.log; do \
	  echo "$$log: $$(grep -E '^(code|slope_err_pct|untrimmed_err_pct) = ' $$log | tr '\n' ' ')"; \
	done; exit $$rc

# Slow supply (design-review R21): VDD ramps over 1 ms, RST_N released 50 us after it reaches 1.62 V.
cal-slow: cosim
	$(SIGNOFF) sim signoff/gwadder.toml cal --corner ff --at tramp=1m --out build/cal_slow; rc=$$?; \
	echo "--- make cal-slow: code and slope with a 1 ms supply ramp at ff (compare make typ's at ff):"; \
	grep -E '^(slope_err_pct|code|cycles|tap3_settle_pct) = ' build/cal_slow/spec/cal/*/run.log; exit $$rc

# Datasheet plots (docs/img), from the logs of make test and make trim; needs matplotlib.
plots:
	python3 scripts/plots.py
	python3 model/plots.py

# The drawn splitter core: its GDS (never committed) and its own sign-off.
build/gds/splitter.gds: layout/splitter.py
	python3 layout/splitter.py $@

core: build/gds/splitter.gds
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)

layout-png: build/gds/splitter.gds $(OUTCELL_GDS) layout/png.py layout/outcells_png.py
	python3 layout/png.py build/gds docs/img/layout.png

# The drawn output cells: one script writes the three GDS (never committed); their own sign-off.
$(OUTCELL_GDS) &: layout/outcells.py
	python3 layout/outcells.py build/gds
	@for f in $(OUTCELL_GDS); do test -s $$f || { echo "layout/outcells.py did not write $$f" >&2; exit 1; }; done

outcells: $(OUTCELL_GDS)
	$(SIGNOFF) run signoff/outcell.toml -j $(JOBS)

outcells-png: $(OUTCELL_GDS) layout/outcells_png.py
	python3 layout/outcells_png.py build/gds docs/img/outcells.png

# The column's drain from 0.3 V to 1.7 V (the plot keeps VDD - 0.3 V and below), three corners, extracted.
outcells-plot: $(OUTCELL_GDS)
	$(SIGNOFF) sim signoff/outcell.toml outcell_copy --corner tt,ss,ff -j $(JOBS) --out build/outcells_plot \
	  --at vcol=0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.3,1.4,1.5,1.6,1.7 || true
	python3 scripts/outcell_plot.py build/outcells_plot/spec/outcell_copy docs/img/outcell_copy.png

# The placement figure of signoff/core.toml's gradient bench, at tt, with no extracted netlist to compare;
# GRADIENT_OPTS=--no-copies reads a drawing made before design-review R29 (no copies, no pair term).
gradient: build/gds/splitter.gds gmid
	"$${PYTHON_EXE:?set PYTHON_EXE to a python3 with the klayout module}" layout/gradient.py build/gds/splitter.gds --corner tt $(GRADIENT_OPTS)

gradient-png: layout/gradient_png.py
	python3 layout/gradient_png.py build/signoff/core/spec/gradient docs/img/gradient.png

test: all
	@status=0; for config in $(CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo "=== signoff/pending (what is not met or not built yet)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build spec

# --- Part (b): the trim logic's Icarus benches (tests/logic.sh; one core, about a second) ---
logic:
	$(SIGNOFF) sim signoff/gwadder.toml logic logic_reset --corner tt --out build/logic; rc=$$?; \
	echo "--- make logic: the logic bench and the reset test (build/logic/spec/*/tt/command.log):"; \
	grep -hE '^(FAIL|UNKNOWN|case |cases|random_decisions|frames_cases|track_toggles|failures|scenarios|scenarios_without_done|unknowns)( |=)' \
	  build/logic/spec/logic/tt/command.log build/logic/spec/logic_reset/tt/command.log; exit $$rc

# The trim logic through the stock OpenROAD flow (flow/run.sh: ORFS in the run folder on two cores,
# then OpenSTA at ss_n40C_1v60 and ff_n40C_1v95 with the 5% derate), and its figures.
FLOW_RUN := build/flow/spec/flow/tt
flow:
	$(SIGNOFF) sim signoff/gwadder.toml flow --corner tt --out build/flow; rc=$$?; \
	echo "--- make flow: trim_sar through ORFS with sky130_fd_sc_hd ($(FLOW_RUN)/command.log):"; \
	grep -E '^[a-z_]+ = ' $(FLOW_RUN)/command.log; exit $$rc

# The routed block's picture for the datasheet, from the image that the flow's final report saves.
flow-png: flow/png.py
	python3 flow/png.py $(FLOW_RUN)/orfs docs/img/flow_routed.png

# The model's fits (model/bench_model_fit.py through signoff, two runs at a time): each corner at 0, 35
# and 70 C, every tap's noise; the parameter sets go to build/model/CORNER_T.json.
MODEL_JOBS ?= 2
model: build/gds/splitter.gds
	$(SIGNOFF) sim signoff/gwadder.toml model_fit --corner tt,ss,ff --at temp=0,35,70 -j $(MODEL_JOBS) --out build/model_fit
	@mkdir -p build/model
	@for corner in tt ss ff; do for temp in 0 35 70; do \
	  cp build/model_fit/spec/model_fit/$${corner}_temp_$${temp}.0/params.json build/model/$${corner}_$${temp}.json || exit 1; \
	done; done
	@echo "--- make model: parameter sets in build/model (make query, make plots)"

# make query CORNER=ss TEMP=70 TAP=12 (reads build/model; a bad argument gives one line and status 2)
query:
	@python3 model/query.py "$(CORNER)" "$(TEMP)" "$(TAP)" --trim-temp "$(TRIM_TEMP)"
