CELL = sg13g2_dfrbp_1
CELLS = sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1
TAU = 0.01p 0.1p 1p
SAMPLE_CORNERS = typ_1p50V_25C typ_1p50V_125C
# the sample's corner that the kit lacks
HOT = typ_1p50V_125C
ALCORN = bin/alcorn

# The release cells and the shipped corners, built corner by corner; a
# stopped build resumes from the run folders under build/.
RELEASE_CELLS = sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1
SHIPPED = typ_1p50V_25C typ_1p20V_25C slow_1p35V_125C fast_1p65V_m40C slow_1p08V_125C fast_1p32V_m40C

.PHONY: setup test sample corners extract check char liberty verify signoff release release-new release-signoff release-mapping quiet histories inversion inversion-check outputs rebuild release-paths

setup:
	sh .ci/setup

test:
	tclsh tests/all.tcl

sample: corners extract check char liberty

corners:
	$(ALCORN) corners

# Every cell is extracted and checked, with a reduced netlist per tau.
extract:
	for cell in $(CELLS); do $(ALCORN) extract $$cell --tau '$(TAU)' || exit 1; done

check:
	for cell in $(CELLS); do $(ALCORN) check $$cell || exit 1; done
	$(ALCORN) extraction $(CELLS)

# The two sample corners run side by side and share the cores: each lane
# may start as many ngspice processes as there are cores, so that a lane
# that waits at the end of a wave of table entries, or finishes first,
# leaves its cores to the other. The hot corner therefore predicts from
# its own neighbours, not the nominal tables.
LANE_JOBS := $(shell nproc)
BOTH_LANES = wait $$nominal; first=$$?; wait $$hot; second=$$?; [ $$first -eq 0 ] && [ $$second -eq 0 ]

char:
	ALCORN_JOBS=$(LANE_JOBS) $(ALCORN) char $(CELL) typ_1p50V_25C & nominal=$$!; \
	ALCORN_JOBS=$(LANE_JOBS) $(ALCORN) char $(CELL) $(HOT) & hot=$$!; \
	$(BOTH_LANES)

liberty:
	for corner in $(SAMPLE_CORNERS); do \
	  $(ALCORN) liberty $$corner --cells $(CELL) \
	    --output build/liberty/sample/sg13g2_alcorn_$$corner.lib || exit 1; \
	done

# Two lanes, as for char. The timed paths with the clock gate and the
# latch take those two cells from the committed library of the corner.
verify:
	export ALCORN_JOBS=$(LANE_JOBS); \
	( $(ALCORN) playback $(CELL) typ_1p50V_25C --tau '$(TAU)' && \
	  $(ALCORN) constraints $(CELL) typ_1p50V_25C && $(ALCORN) paths $(CELL) typ_1p50V_25C ) & nominal=$$!; \
	( $(ALCORN) constraints $(CELL) $(HOT) && $(ALCORN) verify $(CELL) $(HOT) && \
	  $(ALCORN) paths $(CELL) $(HOT) ) & hot=$$!; \
	$(BOTH_LANES)
	for corner in $(SAMPLE_CORNERS); do $(ALCORN) mapping build/liberty/sample/sg13g2_alcorn_$$corner.lib || exit 1; done

signoff:
	signoff run signoff/sample.toml

# Each corner's predictions start from the nominal corner's tables.
release: corners extract check
	for corner in $(SHIPPED); do \
	  $(ALCORN) release $$corner --cells '$(RELEASE_CELLS)' --from typ_1p50V_25C || exit 1; \
	done

# The eight corners that the kit lacks, four typical, two slow and two
# fast. Each cell is characterised, its pulse-width slews refined at the
# corner, then released, cheap cells first; the predictions start from the
# shipped corner of the same process and supply where its tables were
# built here, else from the corner's own neighbours. The CI sample's
# flip-flop keeps the bend's seven pulse slews at the 1.50 V corners: CI
# characterises it at typ_1p50V_25C and typ_1p50V_125C, and both would
# take the slews of the nearest 1.50 V corner that keeps them. Run a lane
# per corner with NEW=CORNER to build corners side by side.
# sg13g2_sdfbbp_1 also refines its non-sequential setup, whose valley
# along the diagonal of equal slews the bend's vectors missed by 5 to
# 7 ps at unseen pairs.
NON_SEQ_REFINED = non_seq_setup_rise
TYPICAL = typ_1p50V_125C typ_1p50V_m40C typ_1p20V_125C typ_1p20V_m40C
EXTREME = slow_1p08V_m40C slow_1p35V_m40C fast_1p32V_125C fast_1p65V_125C
NEW = $(TYPICAL) $(EXTREME)
NEW_ORDER = sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_lgcp_1 sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1
PULSE_BEND = sg13g2_dfrbp_1/typ_1p50V_125C sg13g2_dfrbp_1/typ_1p50V_m40C
release-new: corners extract check
	failed=0; \
	for corner in $(NEW); do \
	  from=; for shipped in $(SHIPPED); do case $$shipped in $${corner%_*}_*) from=$$shipped ;; esac; done; \
	  for cell in $(NEW_ORDER); do \
	    start=; [ -n "$$from" ] && [ -f build/char/$$from/$$cell/tables.tcl ] && start="--from $$from"; \
	    $(ALCORN) char $$cell $$corner $$start || { failed=1; continue; }; \
	    tables=pulse; [ $$cell = sg13g2_sdfbbp_1 ] && tables="pulse $(NON_SEQ_REFINED)"; \
	    case " $(PULSE_BEND) " in *" $$cell/$$corner "*) ;; \
	      *) $(ALCORN) refine $$cell $$corner --tables "$$tables" || { failed=1; continue; } ;; esac; \
	    $(ALCORN) release $$corner --cells $$cell $$start \
	      --output build/release/$$corner/$$cell-alone.lib || failed=1; \
	  done; \
	  $(ALCORN) release $$corner --cells '$(RELEASE_CELLS)' --assemble 1 || failed=1; \
	done; \
	exit $$failed

# Yosys maps the counter and the latch design with every committed library
# slow_1p08V_m40C has no flip-flop that Yosys maps the counter to (both
# sg13g2_dfrbp_1 and sg13g2_dfrbp_2 are left out there); it stands pending.
MAPPED = $(filter-out slow_1p08V_m40C,$(SHIPPED) $(NEW))
release-mapping:
	for corner in $(MAPPED); do $(ALCORN) mapping liberty/sg13g2_alcorn_$$corner.lib || exit 1; done

release-signoff:
	signoff run signoff/alcorn.toml

# The quiet time and the trial window at one corner (finding 18 of the
# design review): each cell's settle report, gathered in one report. A
# table that moves fails its cell's run but still writes its report, so
# every cell is run; a cell whose report is missing fails the gathering.
QUIET_CORNER = slow_1p08V_m40C
quiet: corners extract check
	for cell in $(CELLS); do rm -f build/settle/$(QUIET_CORNER)/$$cell.md; $(ALCORN) settle $$cell $(QUIET_CORNER) || true; done
	{ echo "<!-- Generated by 'make quiet QUIET_CORNER=$(QUIET_CORNER)' from the reports of bin/alcorn settle. -->"; \
	  for cell in $(CELLS); do echo; cat build/settle/$(QUIET_CORNER)/$$cell.md || exit 1; done; } > reports/settle-$(QUIET_CORNER).md.new && mv reports/settle-$(QUIET_CORNER).md.new reports/settle-$(QUIET_CORNER).md

# Whether the clock histories between the two stated ones lie between
# them, on the largest-slew entry of every table, at the corners where
# the flip-flops' floating nodes move most
HISTORY_CORNERS = slow_1p08V_125C typ_1p50V_125C slow_1p35V_125C slow_1p08V_m40C slow_1p35V_m40C
histories: corners extract check
	for corner in $(HISTORY_CORNERS); do \
	  for cell in $(CELLS); do $(ALCORN) history $$cell $$corner || true; done; \
	done
	$(ALCORN) histories --corners '$(HISTORY_CORNERS)' --cells '$(CELLS)' --report reports/histories.md

# The temperature-inversion study of every delay arc at the three
# processes, its report and plots. Two arcs also get delay against
# temperature at a few supplies for the first plot.
inversion: corners extract check
	for process in typ slow fast; do \
	  for cell in $(CELLS); do \
	    curves=; \
	    [ $$process = typ ] && [ $$cell = sg13g2_dfrbp_1 ] && curves="--curves CLK-Q-rise"; \
	    [ $$process = typ ] && [ $$cell = sg13g2_dlhq_1 ] && curves="--curves D-Q-rise"; \
	    $(ALCORN) inversion $$cell $$process $$curves || exit 1; \
	  done; \
	done
	$(ALCORN) inversions --report reports/inversion.md
	build/venv/bin/python plots/inversion.py

# CI reruns one arc and checks its bracket against the committed report and
# a second deck of its own
inversion-check:
	$(ALCORN) inversion $(CELL) typ --arcs CLK-Q-rise --check reports/inversion.md --second 1

# The output pins of the two-output flip-flops written again into every
# committed library, from delay decks that load the timed output alone
# and leave the other open. The input pins and leakage stay as built.
# OUTPUT_CORNERS runs a lane; each library is copied into liberty/ only
# when every cell of it passes the unseen points.
OUTPUT_CELLS = sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1
OUTPUT_CORNERS = $(SHIPPED) $(NEW)
outputs: corners extract check
	failed=0; \
	for corner in $(OUTPUT_CORNERS); do \
	  if $(ALCORN) outputs $$corner --cells '$(OUTPUT_CELLS)'; then \
	    cp build/outputs/$$corner/sg13g2_alcorn_$$corner.lib liberty/; \
	  else failed=1; fi; \
	done; \
	exit $$failed

# The constraint tables whose clocked decks write the stored value over
# the other one (every latch table, the recovery and removal of the
# flip-flops' clear and preset), written again into the committed library
# and checked there. REBUILD_CORNERS runs a lane; each library is copied
# into liberty/ only when every table of it passes our own check.
REBUILD_CELLS = sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1
REBUILD_CORNERS = $(SHIPPED) $(NEW)
rebuild: corners extract check
	failed=0; \
	for corner in $(REBUILD_CORNERS); do \
	  if $(ALCORN) rebuild $$corner --cells '$(REBUILD_CELLS)'; then \
	    cp build/rebuild/$$corner/sg13g2_alcorn_$$corner.lib liberty/; \
	  else failed=1; fi; \
	done; \
	exit $$failed

# The gated block timed at every corner whose library holds flip-flops
release-paths:
	for corner in $(MAPPED); do \
	  $(ALCORN) paths sg13g2_dfrbp_1 $$corner --library liberty/sg13g2_alcorn_$$corner.lib \
	    --others liberty/sg13g2_alcorn_$$corner.lib --report reports/paths-$$corner.md || exit 1; \
	done
