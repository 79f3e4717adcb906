# the reference's vref against its input at 100 kHz and 1 MHz at the locked corners, into rejection_KIT.csv, which
# the regulator's hand sizing reads
KIT ?= sky130
JOBS ?= 1
OUT ?= ../../build/studies/regulator

.PHONY: table
table:
	$(MAKE) -C ../.. build/reference/$(KIT)/reference.spice
	python3 rejection.py $(KIT) rejection_$(KIT).csv --jobs $(JOBS) --build $(OUT) --netlist ../../build/reference/$(KIT)/reference.spice
