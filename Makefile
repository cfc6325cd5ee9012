# Burst-mode APC macro

PYTHON ?= python3
CORNER ?= tt
RATE ?= 1e9
ZD ?= 0.5

.PHONY: all rtl layout counter check signoff test loop long-gap compensation records plots clean

all: rtl

# Counter for co-simulation
build/rtl/apc_ctrl.vvp: rtl/apc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/apc_ctrl.vvp

# Comparator core layout, drawn by its script; an error stops Magic before
# it writes the GDS, so the file's presence is the script's verdict
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
build/layout/apc_core.gds: layout/apc_core.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/apc_core.tcl < /dev/null > build/layout/magic.log 2>&1 || true
	grep "^layout:" build/layout/magic.log
	test -f $@ || { tail -20 build/layout/magic.log; exit 1; }

build/layout/apc_core.spice: build/layout/apc_core.gds layout/extract.py circuits/apc_core.sp
	$(PYTHON) layout/extract.py

layout: build/layout/apc_core.gds build/layout/apc_core.spice

# Counter through the stock flow, and its routed netlist on the kit's cells
# for the supply bench; the flow bench reads the same run's reports
FLOW_RESULTS = build/flow/results/sky130hd/apc_ctrl/base
FLOW_SOURCES = rtl/apc_ctrl.sv $(wildcard flow/*) scripts/flow.sh scripts/flow_figures.py
build/counter/apc_ctrl.spice: $(FLOW_SOURCES) scripts/counter_netlist.py
	bash scripts/flow.sh
	$(PYTHON) scripts/counter_netlist.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $@

counter: build/counter/apc_ctrl.spice

# Unit tests of the measurement code
check:
	$(PYTHON) -m pytest -q tests

# Every row at every corner, on the macro and on the drawn core
signoff: rtl layout counter
	status=0; \
	signoff run signoff/apc.toml || status=1; \
	signoff run signoff/core.toml || status=1; \
	exit $$status

# What CI runs
test: check signoff

# Whole loop at one corner, printing the code after each burst
loop: rtl layout
	$(PYTHON) scripts/loop.py --corner $(CORNER) --rate $(RATE) --zd $(ZD)

# Decision point after a parked gap of 125 us, not part of CI
long-gap: rtl layout
	$(PYTHON) scripts/long_gap.py --corner $(CORNER)

# Model records against rate, difference current and over 100 bursts, not part of CI
records: layout
	$(PYTHON) scripts/model_records.py --corner $(CORNER)

clean:
	rm -rf build

# Decision point with and without the compensation network
compensation:
	bash scripts/compensation.sh $(CORNER)

# Datasheet plots: the wake-up waveforms at tt on the drawn core, then every
# plot whose input exists (the model's records, the last sign-off run)
RECORDS = build/records/tt/records.json
SIGNOFF_RUN = build/signoff/apc
plots: layout
	rm -rf build/plots/wakeup
	signoff sim signoff/apc.toml plot_wakeup --corner tt --samples 0 -j 1 --out build/plots/wakeup
	$(PYTHON) scripts/plots.py --wakeup build/plots/wakeup \
		$$(test -f $(RECORDS) && echo --records $(RECORDS)) \
		$$(test -d $(SIGNOFF_RUN)/spec/loop && echo --signoff $(SIGNOFF_RUN))
