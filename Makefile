PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/alcentro.toml
BLOCKS := stage1 stage2 miller cmfb bias feedback mux swap
CONFIGS := $(BLOCKS:%=signoff/alcentro_%.toml) signoff/alcentro.toml
GDS := $(BLOCKS:%=build/gds/alcentro_%.gds)
FRONT_LOGIC := build/rtl/front_logic.vvp

.PHONY: all settling test pytest layout model rtl flow picture plots signoff hd3 tables sizes tolerance crossings sweeps characterise front-end front-loop positions mux-record overshoot model-extraction clean

all: settling

settling: layout
	signoff sim $(CONFIG) settling --corner tt

test: pytest layout rtl signoff

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	for block in $(BLOCKS); do $(PYTHON) -m layout.alcentro_$$block build/gds/alcentro_$$block.gds || exit 1; done

model: build/model/alcentro_ota.osdi

# the front-end decks run the sequencer and the adc's conversion timer as one icarus build
rtl: $(FRONT_LOGIC)

$(FRONT_LOGIC): benches/front/front_logic.sv rtl/alcentro_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/model/alcentro_ota.osdi: model/alcentro_ota.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the stock OpenROAD flow on the sequencer, under build/flow
flow:
	bash flow/run.sh
	$(PYTHON) -m alcentro.flowreport

# the klayout module comes with the machine's EDA python, not from PyPI
picture: layout
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/layout.png --per-row 4 --height 700

# PLOTS names some of the figures, every one by default
plots: picture model
	$(PYTHON) runs/plots.py $(PLOTS)

signoff: layout model rtl
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

tables:
	$(PYTHON) sizing/tables.py

sizes:
	$(PYTHON) sizing/size.py

tolerance:
	@mkdir -p runs
	$(PYTHON) benches/settling_tolerance.py > build/settling_tolerance.txt
	mv build/settling_tolerance.txt runs/settling_tolerance.txt
	cat runs/settling_tolerance.txt

crossings: layout
	$(PYTHON) runs/crossings.py

sweeps: layout
	$(PYTHON) runs/sweeps.py

hd3: layout model
	$(PYTHON) runs/hd3.py

characterise: layout
	$(PYTHON) runs/characterise.py

front-end: layout rtl
	$(PYTHON) runs/front_end.py

front-loop: layout
	$(PYTHON) runs/front_loop.py

positions: layout
	$(PYTHON) runs/positions.py

mux-record: layout rtl
	$(PYTHON) runs/mux_extracted.py

overshoot: layout model
	$(PYTHON) runs/overshoot.py

# the model bench with one block extracted at a time, against the fit of the commit named
model-extraction: layout model
	$(PYTHON) runs/model_extraction.py --before aff2176

clean:
	rm -rf build
