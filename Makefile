# ----------------------------------------------------------------------------------------------------
# Makefile: build, run and check the dolir channel
# ----------------------------------------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= typ
RF_MV  ?= 10

.PHONY: all setup rtl tables link test layout wide-space extracted signoff check clean model ber flow model-params offset-slow-hot

all: rtl

setup:
	bash tools/setup.sh

# acquisition search for d_cosim
rtl: build/rtl/acq_cosim

build/rtl/acq_cosim: rtl/acq_cosim.sv rtl/acq_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# real-number model of the channel with the search, under Verilator
MODEL_SOURCES = model/dolir_model.vlt model/dolir_model.sv model/tgen_model.sv model/mult_model.sv \
                model/integ_model.sv model/comp_model.sv rtl/acq_search.sv

model: build/model/Vdolir_model

build/model/Vdolir_model: $(MODEL_SOURCES)
	rm -rf build/model/obj && mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay -O2 -CFLAGS -O2 --build-jobs 2 --top-module dolir_model \
	    -Mdir build/model/obj -o Vdolir_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || (cat build/model/verilator.log; exit 1)
	cp build/model/obj/Vdolir_model $@.new && mv -f $@.new $@

# parameter files of the model's test cases, from the model bench and bit_noise on the schematic
model-params: setup rtl model
	$(PYTHON) tools/model_params.py

# model bit-error rates against Eb/N0 over AWGN and LOS channels, at typ
ber: setup model
	$(PYTHON) -m dolir.model_ber --dir build/ber --sweep build/ber/ber.csv

# the offset bench at slow_hot over 100 fixed-seed samples on the extracted core, which draws the few dies far
# out in the offset's spread (60 to 85 CPU minutes, outside CI); the sigma is printed on the row offset_sigma_slow_hot
offset-slow-hot: setup extracted
	signoff sim signoff/dolir.toml offset --corner slow_hot --samples 100 --out build/offset_slow_hot

# acquisition search through the ORFS flow, with routed timing at slow and fast
flow:
	bash tools/logic_flow.sh

# kit tables, rewritten from kit sweeps
tables:
	$(PYTHON) tools/kit_tables.py

# the whole channel at one corner, printing the decoded bits
link: setup rtl
	$(PYTHON) -m dolir.link --corner $(CORNER) --rf-mv $(RF_MV)

# measurement cases and the sign-off of every configuration
test: setup rtl model
	$(PYTHON) -m pytest -q tests

# drawn core, redrawn on every call since the PCells come from the PDK
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py

# the kit's wide-line space rules M1.f to M5.f on the drawn core, which the kit's KLayout deck in signoff's drc
# does not report where both lines are wide (tools/wide_space.py; its cases in tests/test_wide_space.py)
wide-space: layout
	$(PYTHON) tools/wide_space.py build/layout/core.gds

# the project's own netlist of the drawn core: Magic's extraction (core.toml, which signs off on it), each multi-finger
# device merged into one instance
extracted: layout
	signoff extract signoff/core.toml core
	$(PYTHON) tools/merge_fingers.py build/extracted/core.spice build/extracted/core_own.spice

signoff: setup rtl model wide-space extracted
	bash tools/signoff_all.sh

check: test signoff

clean:
	rm -rf build
