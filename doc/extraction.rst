Extraction notes
================

Each cell is extracted once per run of ``bin/alcorn extract``, which writes
the LVS, C-only and RC netlists from the same ``.ext`` files and, for each
value of ``--tau``, one reduced netlist under ``build/extract/ticer/TAU/``.
The run lists what it wrote in ``build/extract/CELL.list``, and the check
reads that list, so a reduced netlist is checked exactly like the RC one
(devices, ports, port reach, stray nodes, and each net's capacitance
against the C-only netlist). A run that fails removes every netlist and the
list before it starts, so no later step can pick up a stale file.

Reduction
---------

The RC netlist carries the C-only netlist's capacitors, each on the piece of
its net that Magic gave the most capacitance, because Magic's own
``extresist`` capacitance is wrong per net (see the comment in
``tcl/extract.tcl``). So most inner nodes of a resistor network hold no
capacitance at all, and their time constant is zero. They are eliminated at
any tau, exactly, because a node without capacitance is a pure star-mesh
transform. Above 0.1 ps every inner node of every cell is gone, and the
netlists reduced at 0.1 ps and 1 ps are the same.

We note that the reduction removes nodes but does not shrink the netlist.
An eliminated node's coupling capacitors are shared out to each of its
neighbours, so the capacitor count grows (sg13g2_dfrbp_1: 65 capacitors
become 263 at 0.1 ps) while the resistor count stays about the same. The
device terminals, which Magic names ``NET.tK``, are kept by rule and make
up most of the nodes. ``reports/extraction.md`` gives the counts per cell
and tau and the playback figures.

The playback simulates the delay and transition of every arc of
sg13g2_dfrbp_1 at the four corner entries of each table, on the RC
netlist and on each reduced one, with the clear arcs in all four side
states. A reduced netlist whose element cards equal an earlier one's is not
simulated again.
