# the largest finger sizes that the kit's MOS models simulate; the result is committed beside this file
KIT ?= sky130
JOBS ?= 1
OUT ?= ../../build/studies/model_range

.PHONY: run
run:
	@mkdir -p $(OUT)
	python3 model_range.py $(KIT) $(OUT)/$(KIT).csv --jobs $(JOBS)
	diff -u $(KIT).csv $(OUT)/$(KIT).csv
