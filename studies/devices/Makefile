# the device figures of KIT=sky130 or KIT=sg13g2 at every process and temperature, checked within 0.2 mV
# against the table committed beside this file, which make table writes
KIT ?= sky130
JOBS ?= 1
OUT ?= ../../build/studies/devices

.PHONY: run table
run:
	python3 characterise.py $(KIT) $(OUT)/$(KIT).csv --jobs $(JOBS) --build $(OUT) --check $(KIT).csv

table:
	python3 characterise.py $(KIT) $(KIT).csv --jobs $(JOBS) --build $(OUT)
