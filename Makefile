# ----------------------------------------------------------------------------------------------------
# Makefile: build, run and check the dolir channel
# ----------------------------------------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= typ
RF_MV  ?= 10

.PHONY: all setup rtl tables link test layout signoff check clean

all: rtl

setup:
	bash tools/setup.sh

# acquisition search for d_cosim
rtl: build/rtl/acq_cosim

build/rtl/acq_cosim: rtl/acq_cosim.sv rtl/acq_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# kit tables, rewritten from kit sweeps
tables:
	$(PYTHON) tools/kit_tables.py

# the whole channel at one corner, printing the decoded bits
link: setup rtl
	$(PYTHON) -m dolir.link --corner $(CORNER) --rf-mv $(RF_MV)

# measurement cases and the sign-off of every configuration
test: setup rtl
	$(PYTHON) -m pytest -q tests

# drawn core, redrawn on every call since the PCells come from the PDK
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

signoff: setup rtl layout
	bash tools/signoff_all.sh

check: test signoff

clean:
	rm -rf build
