PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/alcentro.toml
CONFIGS := signoff/alcentro_stage1.toml signoff/alcentro.toml
GDS := build/gds/alcentro_stage1.gds

.PHONY: all settling test pytest layout picture signoff tables sizes tolerance crossings sweeps clean

all: settling

settling: layout
	signoff sim $(CONFIG) settling --corner tt

test: pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) -m layout.alcentro_stage1 $(GDS)

# the klayout module comes with the machine's EDA python, not from PyPI
picture: layout
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/layout.png

signoff: layout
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

clean:
	rm -rf build
