# Burst-mode APC macro

PYTHON ?= python3
CORNER ?= tt
RATE ?= 1e9
ZD ?= 0.5

.PHONY: all rtl check signoff test loop long-gap compensation clean

all: rtl

# Counter for co-simulation
build/rtl/apc_ctrl.vvp: rtl/apc_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/apc_ctrl.vvp

# Unit tests of the measurement code
check:
	$(PYTHON) -m pytest -q tests

# Every row at every corner
signoff: rtl
	signoff run signoff/apc.toml

# What CI runs
test: check signoff

# Whole loop at one corner, printing the code after each burst
loop: rtl
	$(PYTHON) scripts/loop.py --corner $(CORNER) --rate $(RATE) --zd $(ZD)

# Decision point after a parked gap of 125 us, not part of CI
long-gap: rtl
	$(PYTHON) scripts/long_gap.py --corner $(CORNER)

clean:
	rm -rf build

# Decision point with and without the compensation network
compensation:
	bash scripts/compensation.sh $(CORNER)
