Placer
======

``python -m gestep place CELL --solver cpsat`` lays out the inside of one cell.
It reads ``cells/gestep_CELL.cdl``, builds one constraint model, solves it with
CP-SAT and writes ``layout/gestep_CELL.py``, a KLayout script that places our
PCells and draws the wires. The script starts with a solution block that holds
every variable of the model, so that a second solver can later check the same
answer. ``make place`` writes the scripts into ``build/layout/`` instead, and
the sign-off compares them with the committed ones.

Devices and rows
----------------

Every transistor must be an ``sg13_hv_nmos`` with its body on VSS or an
``sg13_hv_pmos`` with its body on VDD. Anything else stops the placer with an
error that names the device, and no script is written. A device wider than the
template's 1.48 um row is folded into equal fingers. n devices go into the n
row and p devices into the p row. A gate net that has an n and a p device of
equal length is given one poly line through the gap (a paired gate), with its
contact on track 6. An unpaired gate has its contact on track 5 (n) or 7 (p).
A CDL line ``*.TIES VDD VSS`` marks a tap: the cell gets an N+ and a P+ tie that
span its width less 0.62 um at each side.

The model
---------

All x positions are integers on the kit's 5 nm grid. Each row has one slot
per device. Booleans place each device in one slot and choose its flip, and a
Boolean per junction says whether two neighbours share diffusion. Sharing needs
the same net on both sides and the same width and length. A shared net that
touches nothing else (the middle of a series stack) gets no contact.

Each design rule that the model needs is one named constraint group, so a
planted fault can drop exactly one of them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - group
     - keeps
   * - ``cnt_f_contact_to_gate``
     - every diffusion contact column 0.11 um from its gate (Cnt.f)
   * - ``cnt_j_contact_off_gate``
     - every contact column off its gate (Cnt.j)
   * - ``cnt_c_activ_enclosure``
     - Activ 0.07 um around the end columns of each diffusion strip (Cnt.c)
   * - ``act_c_gate_extension``
     - 0.23 um of Activ past the outer gates (Act.c)
   * - ``act_b_activ_space``, ``cnt_b_contact_space``
     - the gap at a diffusion break (Act.b, Cnt.b)
   * - ``gat_b1_gate_space``
     - 0.25 um between gates that share diffusion without a contact (Gat.b1)
   * - ``cell_edge``, ``edge_metal1``
     - Activ 0.105 um and Metal1 0.09 um inside the side edges, half of Act.b
       and M1.b, so that any two cells abut
   * - ``m1_b_vertical``, ``m1_b_trunk``
     - Metal1 spacing between pieces of different nets (M1.b)
   * - ``m1_d_area``
     - the area of a net that has no diffusion contact, such as an input (M1.d)
   * - ``pin_access``
     - each port covers its own Metal2 track with room for a Via1 landing
   * - ``nw_e1_tie_inset``, ``tie_width``
     - the tap's ties 0.62 um inside its sides (NW.e1, NW.f1)

Routing is on Metal1. Each signal net has one horizontal trunk on track 5, 6
or 7 in the gap between the rows. Contact columns run vertically from their
diffusion to the trunk, and VSS and VDD columns run to their rails. Gate
contacts sit on their own track and rise or fall to the trunk when it is on
another track. Each vertical piece records which gap tracks it covers, and a
trunk of another net must keep M1.b from every piece that covers its track.
Each port's trunk reaches over one Metal2 track (x = 0.24 + k x 0.48 um), and
no two ports share a Metal2 track. The trunk of a port is drawn at the
0.21 um height of a Via1 landing along its whole length.

The objective is lexicographic: the cell width in sites, then the total length
of Activ (every extra um of drain is junction leakage in standby), then the
wire length (trunk spans plus the vertical distance from each terminal's home
track to the trunk), then the sum of all x positions (so every spacing rule is
tight against its left neighbour), then the sum of the trunk track indices,
and last the flips and the Metal2 track of each port weighted by its place in
the port list. The last two make the optimum unique. The model states it as one
weighted sum, with weights chosen so that no lower term can outweigh one step
of a higher term, and that sum is what z3 checks. CP-SAT minimises the terms
one after another, each with the ones before fixed at their optimum, which
gives the same answer with small coefficients. It runs with one worker, seed 1
and a limit of 200,000 conflicts shared by all stages, so a rerun gives the
same script on any machine with the same OR-Tools version, which
``pyproject.toml`` pins. Fingers of one device keep their order, so identical
fingers never make two equal layouts.

Limits of this version
----------------------

These are on the pending list.

* There is no Metal2 wiring inside a cell, so the objective has no Metal2 term
  yet and a cell that needs a crossing does not close.
* Trunks use the gap tracks 5 to 7. Tracks 2 to 4 and 8 to 10 are not offered
  yet.
* Folded devices do not route yet, because each net has one trunk.
  ``tests/cases/place/closure`` holds such cells as listed misses.
* Gate pairing is fixed before the solve (first n device with the first free p
  device of the same gate net), so the model does not choose it.
* Hint files are not read. A cell with ``cells/gestep_CELL.hints.toml`` counts
  as not closed.

Closure and the z3 check
------------------------

``python -m gestep place --all`` prints the closure table, with the status,
conflicts, width in sites, Metal2 segments, wire length, CPU time and z3's
verdict for each cell, and lists every cell that did not close.
``python -m gestep solve CELL --solver z3 --check`` reads the solution block of
``layout/gestep_CELL.py`` without running the script and fails, with a one-line
reason, if a constraint group is violated, if z3 finds a solution that scores
lower, or if z3 finds another layout with the same score. An undecided proof
fails too. Without ``--check`` it solves the model in z3 from scratch and sets the
objective beside CP-SAT's. The figures of both are in the placer report
(Placer closure and the z3 cross-check).
