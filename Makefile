# Gwadder: bias generator IP for CMOS image sensor column readout, SKY130.
#   make typ     the whole circuit at typical: start-up, the trim search (SystemVerilog in ngspice
#                through d_cosim and Verilator), every tap loaded; prints slope error, code, cycles, supply current
#   make test    builds everything, runs `signoff run` whole on each configuration in signoff/, prints signoff/pending
#   make gmid    gm/ID tables of the kit devices (build/gmid)
#   make trim    all-code DC sweep of master and trim resistor at tt: the 32 currents, smallest and largest step
#   make cal-pd  the cal bench at tt with a PD pulse in the middle of the search (design-review R7)
SHELL := /bin/bash
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
# The PD pulse of make cal-pd: 0.8 us between two clock edges during the MSB ramp (RST_N is released
# at trel, half a period after an edge; the MSB ramp runs from trel + 13.5 us).
CAL_PD_AT ?= 78.1u
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typ test gmid trim cosim cal-pd clean

all: gmid cosim

gmid: build/gmid/.done
build/gmid/.done: gmid/sweep.py
	python3 gmid/sweep.py build/gmid
	touch $@

cosim: build/cosim/trim_cosim.so
build/cosim/trim_cosim.so: rtl/trim_sar.sv rtl/trim_cosim.v scripts/build_cosim.sh
	bash scripts/build_cosim.sh

typ: cosim
	$(SIGNOFF) sim signoff/gwadder.toml cal --corner tt --out build/typ | tee build/typ.log
	@echo "--- make typ (cal bench at tt):"
	@grep -E '^(slope_err_pct|untrimmed_err_pct|code|cycles|idd_ua|tap3_err_pct) *=' build/typ.log

trim: gmid
	$(SIGNOFF) sim signoff/gwadder.toml trim_sweep --corner tt --out build/trim | tee build/trim.log

cal-pd: cosim
	$(SIGNOFF) sim signoff/gwadder.toml cal --corner tt --out build/cal_pd \
	  --at tpd=$(CAL_PD_AT) --at wpd=0.8u --at textra=80u | tee build/cal_pd.log

test: all
	@status=0; for config in $(CONFIGS); do \
	  echo "=== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo "=== signoff/pending (what is not met or not built yet)"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build spec
