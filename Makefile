PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/alcentro.toml
CONFIGS := signoff/alcentro_stage1.toml signoff/alcentro.toml
GDS := build/gds/alcentro_stage1.gds

.PHONY: all settling test pytest layout model picture plots signoff hd3 tables sizes tolerance crossings sweeps characterise clean

all: settling

settling: layout
	signoff sim $(CONFIG) settling --corner tt

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) -m layout.alcentro_stage1 $(GDS)

model: build/model/alcentro_ota.osdi

build/model/alcentro_ota.osdi: model/alcentro_ota.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the klayout module comes with the machine's EDA python, not from PyPI
picture: layout
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/layout.png

# PLOTS names some of the figures, every one by default
plots: picture model
	$(PYTHON) runs/plots.py $(PLOTS)

signoff: layout model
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

clean:
	rm -rf build
