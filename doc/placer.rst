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
``sg13_hv_pmos`` with its body on VDD, with one exception for level shifters
below. Anything else stops the placer with an error that names the device, and
no script is written. A device wider than the template's 1.48 um row is folded
into equal fingers. n devices go into the n row and p devices into the p row. A
gate net that has an n and a p device of equal length is given one poly line
through the gap (a paired gate), with its contact on track 6. An unpaired gate
has its contact on track 5 (n) or 7 (p). A CDL line ``*.TIES VDD VSS`` marks a
tap: the cell gets an N+ and a P+ tie that span its width less 0.62 um at each
side.

One p device may have its body on a supply port of its own (VDDL in a
shifter), with its source on that port. It goes into a well island at the left
end of the cell, in the height of the n row, with its own N+ tie. Everything
around the island is fixed geometry from the rule table (see the row template,
Level shifter supply): the island, the PWell around it, the VDD well that
starts 1.80 um to its right with an N+ tie to VDD, the VDDL Metal2 pin on
x = 0.72 um and the Metal1 from its Via1 to the island's tie and source. The n
row starts 0.62 um right of the island (NW.d1) and the p row right of the VDD
tie. The island device's drain column and gate contact enter the routing as
pieces at fixed x, and no trunk on the tracks of the VDDL wiring may pass left
of the island device's source.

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
   * - ``act_b_activ_space``
     - the gap at a diffusion break (Act.b); Cnt.b between the two contact
       columns follows from it and Cnt.c, which the template checks
   * - ``gat_b1_gate_space``
     - 0.25 um between gates that share diffusion without a contact (Gat.b1)
   * - ``cell_edge``, ``edge_metal1``
     - Activ 0.105 um and Metal1 0.09 um inside the side edges, half of Act.b
       and M1.b, so that any two cells abut; a shifter's rows start past its
       island instead
   * - ``m1_b_vertical``, ``m1_b_trunk``, ``m1_b_island``
     - Metal1 spacing between pieces of different nets, and to the island's
       VDDL wiring (M1.b)
   * - ``coverage``, ``band_tracks``
     - which tracks each vertical piece covers, and that a piece reaches only
       trunks in its own row or the gap
   * - ``m1_d_area``
     - the area of a net that has no diffusion contact, such as an input (M1.d)
   * - ``pin_access``
     - each port covers its own Metal2 track with room for a Via1 landing
   * - ``via1_landing``, ``mn_b_metal2``, ``trunk_choice``, ``trunk_order``
     - a Metal2 jumper lands on both trunks of its net, no two Metal2 uses
       share a track, the two columns of a shared diffusion take one trunk, and
       the first trunk is the left one
   * - ``nw_e1_tie_inset``, ``tie_width``
     - the tap's ties 0.62 um inside its sides (NW.e1, NW.f1)

A review dropped constraint groups at random on a copy of the model. Dropping
``cnt_b_contact_space`` changed no cell, because Act.b plus twice the contact
enclosure (0.21 + 2 x 0.15 = 0.51 um) already exceeds Cnt.a + Cnt.b (0.34 um).
That group is removed, the template checks the inequality, and
``tests/test_place.py`` shows that no solution of a two-stack case puts the
columns closer. The same review found no change from dropping the enclosure
of the inner stack ends, but only because no drawn cell then had two stacks
in one row. It stays, and a test shows the case it decides: without it a
contact column of ``tests/cases/place/thin/gestep_twostacks.cdl`` slides to
the end of its Activ.

Routing is on Metal1 first. Each signal net has one horizontal trunk on one
of the signal tracks 2 to 10. Contact columns run vertically from their
diffusion to the trunk, and VSS and VDD columns run to their rails. Gate
contacts sit on their own track and rise or fall to the trunk when it is on
another track. A piece of the n row reaches tracks 2 to 7 and a piece of the
p row tracks 5 to 7 and 8 to 10, so no Metal1 crosses the other row; the pad
of a paired gate stays in the gap. Each vertical piece records which tracks
it covers: those under its own contacts' Metal1 (which depends on the width
of the device in its slot), those on the way to its trunk and, for a supply
column, those on the way to its rail. A trunk of another net must keep M1.b
from every piece that covers its track. Each port's trunk reaches over one
Metal2 track (x = 0.24 + k x 0.48 um), and no two ports share a Metal2 track.
The trunk of a port is drawn at the 0.21 um height of a Via1 landing along its
whole length.

When that model has no solution, the placer builds it again with Metal2: every
net may take a second trunk on any track its pieces reach, each piece chooses
one of the two, and the two are joined by a vertical Metal2 jumper on a Metal2
track, with a Via1 on each trunk (V1.a, V1.c1, Mn.a, Mn.c, M2.c1 and Mn.d set
its size). A jumper never shares a Metal2 track with a port or with the VDDL
pin. When the Metal1 model has an optimum, a second solve checks that no
layout with Metal2 saves a site; a jumper costs more than any wire, so that
proof makes the Metal1 optimum the optimum of both. The solution block names
the jumpers' tracks (``m2j_NET``), so the z3 check rebuilds the same model. A
piece keeps M1.b from every trunk it does not hang on, its own net's other
trunk included, and a trunk that no piece hangs on is not drawn.

The objective is lexicographic: the cell width in sites, then the number of
Metal2 jumpers, then the total length of Activ (every extra um of drain is
junction leakage in standby), then the wire length (trunk spans plus the
vertical distance from each terminal's home track to the trunk), then the sum
of all x positions (so every spacing rule is tight against its left
neighbour), then the sum of the trunk track indices, and last the flips and
the Metal2 track of each port weighted by its place in the port list. The last
two make the optimum unique. The model states it as one weighted sum, with
weights chosen so that no lower term can outweigh one step of a higher term,
and that sum is what z3 checks. CP-SAT first finds any solution with no
objective, which is far quicker, and then minimises the terms one after
another, each stage hinted with the last solution and each term fixed at its
optimum, or bounded by its best value where a stage stops at its limit. It runs
with one worker and seed 1, and each stage stops after 200,000 conflicts or 10
units of CP-SAT's deterministic time, which is a count of work and not of
seconds. A rerun therefore gives the same script on any machine with the same
OR-Tools version, which ``pyproject.toml`` pins. A cell whose stage stopped at
its limit is written with status ``feasible``. Its z3 check still asks for a
lower score, and a found or undecided one fails; only the uniqueness of the
optimum is not asked. ``make place`` passes ``--pending signoff/pending``, and
a cell with a ``plan:place:CELL`` row that has its layout but fails the z3
check is printed as a listed miss and does not fail the command. Fingers of one device keep their order,
so identical fingers never make two equal layouts. The width is searched up
to the longest row plus one site, plus half a site for each net as room for
trunk ends.

Limits of this version
----------------------

These are on the pending list.

* ``gestep_ls_wilson_1`` closes only as feasible: its stages stop at their
  limits, so neither its width nor its wire is proven least, z3 cannot decide
  whether a lower score exists, and it takes far more than the two
  CPU-minutes we aim for (placer report).
* A second trunk must start right of the first, which can cost wire.
* Folded devices with many terminals on one net may still need more than two
  trunks. ``tests/cases/place/closure`` holds such cells as listed misses.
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
