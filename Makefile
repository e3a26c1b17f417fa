CELL = sg13g2_dfrbp_1
SAMPLE_CORNERS = typ_1p50V_25C typ_1p50V_125C
# the sample's corner that the kit lacks
HOT = typ_1p50V_125C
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

# The hot corner's constraint predictions start from the nominal corner's
# tables.
char:
	$(ALCORN) char $(CELL) typ_1p50V_25C
	$(ALCORN) char $(CELL) $(HOT) --from typ_1p50V_25C

liberty:
	for corner in $(SAMPLE_CORNERS); do \
	  $(ALCORN) liberty $$corner --cells $(CELL) \
	    --output build/liberty/sample/sg13g2_alcorn_$$corner.lib || exit 1; \
	done

verify:
	for corner in $(SAMPLE_CORNERS); do $(ALCORN) constraints $(CELL) $$corner || exit 1; done
	$(ALCORN) verify $(CELL) $(HOT)
	$(ALCORN) paths $(CELL) $(HOT)
	for corner in $(SAMPLE_CORNERS); do $(ALCORN) mapping build/liberty/sample/sg13g2_alcorn_$$corner.lib || exit 1; done

signoff:
	signoff run signoff/sample.toml
