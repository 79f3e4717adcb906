# the reference at the crossings and the locked corners, for KIT=sky130 or KIT=sg13g2, into KIT.csv
KIT ?= sky130
JOBS ?= 1
OUT ?= ../../build/studies/reference
NETLIST ?= ../../build/reference/$(KIT)/reference.spice

.PHONY: run
run:
	$(MAKE) -C ../.. build/reference/$(KIT)/reference.spice
	python3 crossings.py $(KIT) $(KIT).csv --jobs $(JOBS) --build $(OUT) --netlist $(NETLIST)
