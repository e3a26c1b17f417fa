CELL = sg13g2_dfrbp_1
SAMPLE_CORNERS = typ_1p50V_25C typ_1p50V_125C
ALCORN = bin/alcorn

.PHONY: setup test sample corners extract check char liberty verify signoff

setup:
	sh .ci/setup

test:
	tclsh tests/all.tcl

sample: corners extract check char liberty

corners:
	$(ALCORN) corners

extract:
	$(ALCORN) extract $(CELL)

check:
	$(ALCORN) check $(CELL)

char:
	for corner in $(SAMPLE_CORNERS); do $(ALCORN) char $(CELL) $$corner || exit 1; done

liberty:
	for corner in $(SAMPLE_CORNERS); do \
	  $(ALCORN) liberty $$corner --cells $(CELL) --output build/liberty/sample/sg13g2_alcorn_$$corner.lib || exit 1; \
	done

# own checks at the new corner of the sample
HOT = typ_1p50V_125C

verify:
	$(ALCORN) verify $(CELL) $(HOT)
	$(ALCORN) paths $(CELL) $(HOT)
	for corner in $(SAMPLE_CORNERS); do $(ALCORN) mapping build/liberty/sample/sg13g2_alcorn_$$corner.lib || exit 1; done

signoff:
	signoff run signoff/sample.toml
