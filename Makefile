# Lescad

PYTHON ?= python3
BUILD := build
CODE_IN ?= 409
IIN_UA ?=

.PHONY: all sim tables layout convert logic model linearity crossings flow flow_image datasheet test pytest signoff clean

all: sim

sim: $(BUILD)/lescad_seq.vvp

$(BUILD)/lescad_seq.vvp: rtl/lescad_seq_cosim.sv rtl/lescad_seq.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $^
	@test -s $@

tables:
	$(PYTHON) tools/devtables.py --out sizing/tables

layout: $(BUILD)/layout/lescad_quad.gds $(BUILD)/layout/lescad_quad_devices.json

# The devices file gives the capacitance of the quad's device cells without their wiring, for lescad.heldcaps
$(BUILD)/layout/lescad_quad.gds $(BUILD)/layout/lescad_quad_devices.json &: layout/lescad_quad.py spice/lescad_copier_n.spice spice/lescad_copier_p.spice spice/lescad_quad.spice
	$(PYTHON) layout/lescad_quad.py --out $(BUILD)/layout/lescad_quad.gds

# IIN_UA, when given, is the sensor current in uA in place of CODE_IN; the code
# that the rows judge against is then its ideal code. signoff sim exits non-zero
# while the model row is unmeasured, so judge the run by its printed code.
convert: sim
	@mkdir -p $(BUILD)
	@if [ -n "$(IIN_UA)" ]; then \
		ideal=$$($(PYTHON) -c 'import sys; from lescad import measure; print(measure.ideal_code(float(sys.argv[1])))' '$(IIN_UA)') || exit 1; \
		at="--at iin_ua=$(IIN_UA) --at code_in=$$ideal"; \
	else \
		at="--at code_in=$(CODE_IN)"; \
	fi; \
	signoff sim signoff/lescad.toml convert --corner tt $$at | tee $(BUILD)/convert.log
	@grep -q "code=[0-9]" $(BUILD)/convert.log || { echo "convert: no code was printed"; exit 1; }

# The logic bench and the reset test in Icarus, around the model with its ideal parameters
logic:
	signoff sim signoff/lescad.toml logic

# The model on one current (IIN_UA, 11.7 uA unless given) or, with SINE=1, on the sndr bench's
# sine, with the ideal parameters unless MODEL_PARAMS names another file; runs in seconds
MODEL_PARAMS ?= tests/cases/model_ideal.params

model:
	$(PYTHON) tools/run_model.py --params $(MODEL_PARAMS) $(if $(SINE),--sine,--iin-ua $(or $(IIN_UA),11.7))

# INL and DNL of the model over a slow ramp at tt, ss_cold and ff_hot, with parameters from the
# sndr bench at each corner, and over 30 unit mismatch draws at tt; outside CI, results in build/linearity
linearity:
	$(PYTHON) tools/linearity.py --out $(BUILD)/linearity

# Each block's shortest bench at every crossing, outside CI: about 100 minutes of simulation, two runs at a time
CROSSINGS_OUT ?= build/crossings/runs

crossings: sim
	$(PYTHON) tools/crossings.py --out $(CROSSINGS_OUT)

# The sequencer through the stock OpenROAD flow, timed at its slow and fast corners, into build/flow
flow:
	bash flow/run.sh

# The snapshot of the routed sequencer from the last make flow
FLOW_GDS := $(BUILD)/flow/results/sky130hd/lescad_seq/base/6_final.gds

flow_image:
	@test -s $(FLOW_GDS) || { echo "flow_image: run make flow first"; exit 1; }
	klayout -zz -rd gds=$(FLOW_GDS) -rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp -rd out=doc/flow_sequencer.png -r flow/snapshot.py

# The datasheet's plots, from the last make test (copy errors, the model's spectrum at tt) and make linearity
datasheet:
	$(PYTHON) tools/datasheet.py

pytest:
	$(PYTHON) -m unittest discover -s tests -v

signoff: sim layout
	signoff run signoff/lescad_quad.toml
	signoff run signoff/lescad.toml

# signoff run leaves each configuration's table in build/signoff/NAME/spec/; both are kept together
test: sim layout pytest
	@status=0; mkdir -p $(BUILD)/tables; \
	signoff run signoff/lescad_quad.toml || status=$$?; \
	cp $(BUILD)/signoff/lescad_quad/spec/table.md $(BUILD)/tables/lescad_quad.md || status=1; \
	signoff run signoff/lescad.toml || status=$$?; \
	cp $(BUILD)/signoff/lescad/spec/table.md $(BUILD)/tables/lescad.md || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD) spec
