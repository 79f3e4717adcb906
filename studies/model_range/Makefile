# the finger sizes that the kit's MOS models simulate, for KIT=sky130 or KIT=sg13g2
# the result is generated into OUT and compared with the copy committed beside this file
KIT ?= sky130
JOBS ?= 1
OUT ?= ../../build/studies/model_range

.PHONY: run
run:
	@mkdir -p $(OUT)
	python3 model_range.py $(KIT) $(OUT)/$(KIT).csv --jobs $(JOBS)
	diff -u $(KIT).csv $(OUT)/$(KIT).csv
