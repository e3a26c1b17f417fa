# ALCORN

ALCORN characterises the sequential cells of IHP's sg13g2_stdcell again, from their own layout, at the corners the kit ships and at the supply and temperature points it lacks. Each cell is extracted from the kit GDS with Magic, compared with the kit netlist by netgen, checked, simulated in ngspice 45 at every table entry, and written as one Liberty file per corner. Every number in the libraries comes from our own ngspice runs on the extracted netlists.

## Commands

    make setup sample signoff     # set up, build the sample (sg13g2_dfrbp_1 at typ_1p50V_25C and typ_1p50V_125C) and sign it off
    make setup test               # set up and run the unit tests

`make release` builds the libraries of the shipped corners, corner by corner, for the cells in `RELEASE_CELLS` (sg13g2_dfrbp_1, sg13g2_dfrbp_2, the scan flip-flop sg13g2_sdfbbp_1, the latches sg13g2_dlhq_1 and sg13g2_dllrq_1, and the clock gate sg13g2_lgcp_1). For each cell and corner `bin/alcorn release` characterises the cell, writes a library of that cell alone, and runs our own checks on it (constraints and pulse widths at unseen slews, unseen delay and slew points); the corner's library `liberty/sg13g2_alcorn_CORNER.lib` holds the cells that passed (`--assemble 1` puts it together again from the verdicts kept in `build/release/CORNER`), and each cell that missed is named with its error in `build/release/CORNER/pending`. At a corner built for the first time, the pulse-width slews of each cell are refined between its characterisation and its release (`bin/alcorn char CELL CORNER`, then `bin/alcorn refine CELL CORNER --tables pulse`), as its constraint vectors are; at typ_1p50V_25C and the CI sample they are the seven slews spaced by the bend. A cell whose misses are constraint tables alone is written without those tables, and each of them is named there as an arc (`flow:cells:CELL/CORNER/TABLE`), unless a setup, hold, recovery or removal check would lose every table; then the whole cell is left out. A stopped build resumes from the run folders and the verdicts it finished. `make release-new` builds the eight corners that the kit does not ship (typ_1p50V_125C, typ_1p50V_m40C, typ_1p20V_125C, typ_1p20V_m40C, slow_1p08V_m40C, slow_1p35V_m40C, fast_1p32V_125C, fast_1p65V_125C) the same way, cell by cell: `bin/alcorn char`, `bin/alcorn refine CELL CORNER --tables pulse` (sg13g2_sdfbbp_1 adds `non_seq_setup_rise`, whose valley along the diagonal of equal slews the bend's vectors missed by 5 to 7 ps), then `bin/alcorn release` of the cell, and at the end `--assemble 1`; each cell's predictions start from the shipped corner of its process and supply where its tables were built here. `NEW=CORNER` runs one corner, so that corners can run side by side, each with its `ALCORN_JOBS`. sg13g2_dfrbp_1 keeps the seven slews spaced by the bend at the two 1.50 V corners, because CI characterises it at typ_1p50V_25C and typ_1p50V_125C and both would take the slews kept for the nearest 1.50 V corner. `bin/alcorn summary` gives, beside each cell's checks and core-minutes, the bisection trials per constraint and pulse-width entry in each history and the entries whose bracket the search widened. `make release-signoff` runs `signoff run signoff/alcorn.toml` whole, and `make release-mapping` has Yosys map the counter and a design of two latches with each committed library but slow_1p08V_m40C's, which has no flip-flop that Yosys maps the counter to (pending). CI runs that mapping and `signoff run signoff/alcorn.toml --only liberty,reference` on every landing.

`make outputs` writes the output pins of the three flip-flops again into every committed library, from delay decks that load the timed output alone and leave the other open (`bin/alcorn outputs CORNER`, `OUTPUT_CORNERS` for a lane). Each cell's clock, clear and preset tables are taken in the run folders of `bin/alcorn char`, spliced into the library in place of the old output pins (the input pins, with their constraint, pulse-width and passive power tables, and the leakage are kept), and checked at unseen points on a library of that cell alone; a library is copied into `liberty/` only when every cell of it passes. A library whose output pins were written again already is refused, because its tables would stand in for the ones they replaced. `bin/alcorn outputsummary` writes `reports/outputs.md` from the verdicts, and `make release-paths` times the gated block again at every corner with flip-flops.

`make rebuild` writes again, into every committed library, the constraint tables whose clocked decks write the stored value over the other one: every setup, hold, recovery and removal table of the two latches, and the recovery and removal tables of the three flip-flops' clear and preset, which also hold the asserted history below (`bin/alcorn rebuild CORNER`, `REBUILD_CORNERS` for a lane, `REBUILD_CELLS` for the cells). The tables are taken in the run folders of `bin/alcorn char`, with the library's old table steering the prediction of each entry, spliced into the library in place of the old timing groups, and checked by our own constraint check on a library of that cell alone. A table that misses is left out as the release leaves it out, and the library is copied into `liberty/` only when every table passes. `bin/alcorn rebuildsummary` writes a report from the verdicts. `reports/rebuild-asserted.md` gives the flip-flops' tables as they stand now, taken again with the asserted history for the three flip-flops alone, and `reports/rebuild.md` the latches' tables, from the earlier rebuild of the five cells; its flip-flop rows are those of that earlier rebuild.

`make inversion` runs the temperature-inversion study of every delay arc of the six cells at the typ, slow and fast processes (`bin/alcorn inversion CELL PROCESS`). At the entry of each table with index n/2 in each vector, in the side states that the library uses, the slope of the delay over temperature is the secant between -40 C and 125 C; a sweep from 0.80 V to 1.65 V in 50 mV steps finds where it changes sign and bisection narrows the supply to 5 mV. `bin/alcorn inversions` writes `reports/inversion.md`, and `plots/inversion.py` draws the plots beside it with matplotlib from the virtual environment that `make setup` makes in `build/venv`. CI runs the study for CLK to Q rising of sg13g2_dfrbp_1 at typ, checks its bracket against the committed report, and checks the signs of the slope on either side with a second deck of its own (`--check reports/inversion.md --second 1`).

A release can run over several hosts that see the project folder at the same path. `bin/alcorn release`, `char` and `refine` take `--hosts FILE`, a GNU parallel sshlogin file (one login a line, `:` for this host, `4/user@host` for four jobs there), and then hand each wave of job folders to `parallel --sshloginfile FILE`, with `--jobs N` jobs on every host that does not give its own count. Every host needs ngspice 45, `/usr/bin/time`, the PDK at the same `$PDK_ROOT` and an ssh login without a password. A job counts as finished only when its folder holds the `done` file that its `run.sh` writes last, so a host that drops out costs only its jobs in flight, and a rerun resumes the rest.

`make sample` runs the steps of `bin/alcorn` in turn: `corners`, `extract`, `check`, `char` and `liberty`. Each step reads and writes files under `build/`, so it can be rerun alone, and a characterisation that stops resumes from the run folders it finished. It prints a line as each table and each wave of constraint entries finishes, with the core-minutes spent so far and, once a wave of constraint entries has run, an estimate of those left (the core-minutes per entry done times the entries left), which `bin/alcorn release` prints as it goes. `make extract check` extracts all six cells in C-only and RC modes, reduces each RC netlist at tau 0.01p, 0.1p and 1p, and checks every netlist (`bin/alcorn extract CELL --mode c|rc --tau SECONDS...`, `bin/alcorn check CELL`); `bin/alcorn extraction CELLS --report reports/extraction.md` writes their figures. `make verify` plays the reduced netlists of sg13g2_dfrbp_1 back in ngspice against the RC netlist (`bin/alcorn playback`) and runs our own checks: the constraints and pulse widths at unseen slews at both sample corners, at the hot corner the unseen points against OpenSTA's view of the library, timed paths with SPEF and SDF at both corners, and mapping with Yosys. The timed-path block (`bin/alcorn paths CELL CORNER`) is a clock gate (sg13g2_lgcp_1) whose gated clock drives two flip-flops and a latch (sg13g2_dlhq_1); the clock gate and the latch come from the committed library of the corner (`--others`). `--block flops` times three flip-flops instead. The constraint check (`bin/alcorn constraints`) is a second simulation with decks of its own: every trial is a transient from time zero with no saved state, in both histories of the library (below), with its own clock cycle and its own operating point, and a pair passes only when the trial 5 ps to the passing side passes in both and the one 5 ps to the failing side fails in at least one. `bin/alcorn history CELL CORNER` measures whether the clock histories between the two stated ones lie between them, on the largest-slew entry of every constraint and pulse-width table, after 10, 20 and 80 ns of quiet time, and gives the move to 2 ns beside it; `make histories` runs it for the six cells at slow_1p08V_125C, typ_1p50V_125C, slow_1p35V_125C, slow_1p08V_m40C and slow_1p35V_m40C and writes `reports/histories.md` with `bin/alcorn histories`. `bin/alcorn settle CELL CORNER`, its predecessor, compares clock-to-Q at the boundary after 5 ns and 10 ns of quiet time, and with the trial window doubled from 2 ns to 4 ns after the last trial edge; `make quiet` runs it for the six cells at `QUIET_CORNER` (slow_1p08V_m40C) and gathers `reports/settle-slow_1p08V_m40C.md`. `bin/alcorn refine CELL CORNER` refines the index vectors and keeps them in `config/grids.tcl`, the constraint vectors and the pulse-width slews (`--tables pulse`) per corner; CI never runs it. Every step prints its usage line when its arguments are wrong.

## Library conditions

The libraries hold for the Magic RC netlists of the cells, simulated with the kit's MOS models (`sg13_lv_nmos`, `sg13_lv_pmos`) at their default `pre_layout=1`, which none of our decks changes. That setting keeps the models' own gate overlap allowance (their `lov` and `dlq` terms) on top of the extracted wiring. A netlist simulated with `pre_layout=0` lies outside the libraries.

Each delay, transition and internal power table of an output is taken with that output carrying the table's load and every other output of the cell open, with no capacitor, because most designs leave Q_N open and the RC netlist already holds each net up to its pin. A load on Q_N makes CLK to Q faster, so a design that loads both outputs of a flip-flop sees Q somewhat faster than its table: against tables taken with Q_N at Q's load, CLK to Q at the entry with index n/2 is slower by 1.0 % to 2.1 % on sg13g2_dfrbp_1, 0.7 % to 1.7 % on sg13g2_sdfbbp_1 and 2.5 % to 4.3 % on sg13g2_dfrbp_2 over the fourteen corners (`reports/outputs.md`, per corner and cell, from `make outputs`). Internal energy is booked half to each output that switches, from the run in which it carries the load, less that load's charge where it rises.

Every setup, hold, recovery, removal, non-sequential and minimum pulse width table of the libraries holds for two clock histories, and the recovery and removal tables of the flip-flops' clear and preset hold for a third one. Each entry is the largest of its histories.

| history | how the cell was prepared | stands for |
|---|---|---|
| clocked | a cycle of the cell's own clock or enable stored the value, over the other value for the latches and for the flip-flops' recovery and removal, and the clock's last edge (CLK falling for the flip-flops and the clock gate, the opening edge for a latch, the edge back to the level at the pulse for a pulse of the clock itself) ended exactly 5 ns before the first edge of the check | a running clock whose phase before the checked edge lasts 5 ns or more |
| rest | the DC operating point with every input at its level before the check, the latches closed there held at the stored value (`.ic`) while it is found and released when the check starts | a clock stopped low or high, or an enable held, for any length of time |
| asserted | recovery and removal of RESET_B and SET_B on the three flip-flops only: from the DC operating point with CLK low, D at the value opposite the one that the pin forces and held in the closed slave (`.ic`), and the other clear or preset released, the pin was asserted and its edge ended exactly 5 ns before the first edge of the check, with no clock edge between | a flip-flop cleared or preset while its clock is stopped low, and released 5 ns or more later near the next clock edge |

Where the clock's last edge would store the very level that a pulse needs, the data input moves 0.5 ns after it: before a low CLK pulse, an enable pulse, and a clear or preset pulse with CLK high and D opposite the stored value. The characterisation searches one history and then steps out from its boundary in the others, each from the largest boundary so far: removal of a flip-flop's clear and preset searches the asserted history, whose release comes latest, and every other table searches the clocked one. A release sooner than 5 ns after the clear or preset was asserted lies outside the libraries' conditions, and a longer time was not found to move the removal boundary later: 80 ns after SET_B was asserted, the boundary of sg13g2_sdfbbp_1 at slow_1p08V_m40C (2.2/0.42 ns) lies no later than after 5 ns (`tests/railjudged.test`, railjudged-25). The recovery and removal tables of sg13g2_dllrq_1 hold the clocked and rest histories only. A clear asserted while that latch is held open and released near its closing edge, with no enable edge between, lies outside their conditions: at slow_1p08V_m40C (2.2/0.42 ns) its removal boundary lies 11.7 ps later than the library's (railjudged-26, a listed miss). Delay, transition and power tables are taken in the clocked history alone. A clock phase shorter than 5 ns lies outside the libraries' conditions; the move of each table from 5 ns to 2 ns, and the check that 10, 20 and 80 ns lie between the two histories, are given in `reports/histories.md`, and for the tables that `make rebuild` took again in `reports/histories-written.md` (the latches whole, the flip-flops' recovery and removal alone). After a write, the recovery delay at the boundary keeps drifting away from both stated histories for at least 80 ns: by 9.5 ps on sg13g2_sdfbbp_1 at slow_1p08V_125C, a corner whose library leaves that cell out, and by 0.08 to 3.0 ps on the other tables that drift. The removal boundaries of sg13g2_sdfbbp_1 that leave the band (by 1.6 to 5.1 ps) move to the passing side of the library's value. Each such table stands pending with its figure.

A trial is judged 2 ns after its last edge. Doubling that at slow_1p08V_m40C moves no delay, but on the removal tables of the three flip-flops the clocked history's boundary comes up to 1.0 ps early at the smallest slews, where a trial at the boundary leaves the flip-flop near its metastable point and Q resolves only after the window; the rest history, the larger on most removal entries, was not measured there (cell notes, quiet time and trial window at slow_1p08V_m40C; `reports/settle-slow_1p08V_m40C.md`).

## Tools

The flow needs tclsh 8.6 with tcllib, ngspice 45, Magic 8.3, netgen, OpenSTA, Yosys and the ihp-sg13g2 PDK under `$PDK_ROOT`. `make setup` installs the Debian packages and stops if a tool is missing.

The project also needs `signoff`, the sign-off command of this machine. `signoff run signoff/sample.toml` judges the sample libraries against fresh ngspice runs, OpenSTA, Yosys and the kit's tables. Only a run whose last line is SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending`, one row each with its reason.

## Layout

| folder | contents |
|---|---|
| `bin/` | `alcorn`, the entry point, one subcommand per step |
| `tcl/` | the `alcorn` Tcl package |
| `config/` | extraction thresholds, simulator options, kept index vectors |
| `cells/` | one description per cell, read from its transistor netlist |
| `decks/` | SPICE deck templates |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `liberty/` | committed libraries, and the CI sample in `liberty/sample/` |
| `reports/` | short reports, each naming the run behind its figures |
| `doc/` | engineering notes, among them the design review table |
| `tests/` | tcltest files, `cases/` for inputs we write, `fixtures/` for files from elsewhere, `faults/` for the planted faults |
