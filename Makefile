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

# The sample takes the refined delay vectors and keeps the kit's 4 by 4
# constraint grid, because the refined constraint vectors hold 56 to 130
# entries a table, more than two corners on two cores can bisect within
# CI's hour (design review, finding 5). The release build takes them all.
# The hot corner's brackets start from the nominal corner's tables.
SAMPLE_REFINED = delay

char:
	$(ALCORN) char $(CELL) typ_1p50V_25C --refined $(SAMPLE_REFINED)
	$(ALCORN) char $(CELL) $(HOT) --from typ_1p50V_25C --refined $(SAMPLE_REFINED)

# Checks whose 4 by 4 tables miss a direct bisection between grid points
# by more than 5 ps stay out of the sample, listed in signoff/pending.
SAMPLE_LEFT_OUT = setup_rising hold_rising recovery_rising removal_rising

liberty:
	for corner in $(SAMPLE_CORNERS); do \
	  $(ALCORN) liberty $$corner --cells $(CELL) --leave-out "$(SAMPLE_LEFT_OUT)" \
	    --output build/liberty/sample/sg13g2_alcorn_$$corner.lib || exit 1; \
	done

verify:
	$(ALCORN) verify $(CELL) $(HOT)
	$(ALCORN) paths $(CELL) $(HOT)
	for corner in $(SAMPLE_CORNERS); do $(ALCORN) mapping build/liberty/sample/sg13g2_alcorn_$$corner.lib || exit 1; done

signoff:
	signoff run signoff/sample.toml
