Placer
======

``python -m gestep place CELL`` lays out the inside of one cell. It reads
``cells/gestep_CELL.cdl``, finds a placement of the devices with one CP-SAT
model, routes that placement with a second CP-SAT model, and writes
``layout/gestep_CELL.py``, a KLayout script that places our PCells and draws
the wires. The two models meet in a loop: a placement that does not route is
cut, and the next best one is tried. The script starts with a solution block
that holds every variable of both models and the placements that the loop
cut, so that z3 can later check the same answer. ``make place`` writes the
scripts into ``build/layout/`` instead, and the sign-off compares them with the
committed ones.

The code is split by what it does.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - module
     - does
   * - ``gestep/netlist.py``
     - reads a CDL netlist; the characteriser and the view writers read it too
   * - ``gestep/place/netlist.py``
     - turns the netlist into fingers in two rows, the island device and the
       gate pairs that may share a poly line
   * - ``gestep/place/placement.py``
     - the placement model
   * - ``gestep/place/routing.py``
     - the routing model of one placement
   * - ``gestep/place/loop.py``
     - the loop between them
   * - ``gestep/place/geometry.py``
     - the well island, blocked tracks and the builder calls of a layout
   * - ``gestep/place/cpsat.py``, ``z3solve.py``
     - the two back ends of the solver-neutral model in ``model.py``
   * - ``gestep/place/single.py``
     - the first release's single model, for cells whose hint file asks for it

Devices and rows
----------------

Every transistor must be an ``sg13_hv_nmos`` with its body on VSS or an
``sg13_hv_pmos`` with its body on VDD, with one exception for level shifters
below. Anything else stops the placer with an error that names the device, and
no script is written. A device wider than the template's 1.48 um row is folded
into equal fingers, and fingers of one device keep their order, so identical
fingers never make two equal layouts. n devices go into the n row and p devices
into the p row. An n and a p gate of one net and one length may share a poly
line through the gap (a paired gate) with its contact on track 6; the
placement model chooses the pairs. An unpaired gate has its contact on track 5
(n) or 7 (p). A CDL line ``*.TIES VDD VSS`` marks a tap: the cell gets an N+
and a P+ tie that span its width less 0.62 um at each side.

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

Placement model
---------------

All x positions are integers on the kit's 5 nm grid. Each row has one slot
per finger. Booleans place each finger in one slot and choose its flip, and a
Boolean per junction says whether two neighbours share diffusion. Sharing needs
the same net on both sides and the same width and length. A shared net that
touches nothing else (the middle of a series stack) gets no contact.

Each gap between neighbouring gates is of one kind, and each kind has one
offset variable for each row. The variables are bounded below by named rule
groups, so a planted fault can drop exactly one bound, and a left-packing term
of the objective keeps each at its bound.

.. list-table::
   :header-rows: 1
   :widths: 22 36 42

   * - offset
     - spans
     - bounded by
   * - ``off_ROW_contact``
     - gate edge to the contact column of a shared diffusion
     - ``cnt_f_contact_to_gate`` (Cnt.f), ``cnt_j_contact_off_gate``
   * - ``off_ROW_end``
     - gate edge to the contact column at a diffusion break or a row end
     - ``cnt_f_contact_to_gate``, ``cnt_j_contact_off_gate``,
       ``act_c_gate_extension`` (with the enclosure, Act.c)
   * - ``off_ROW_enclosure``
     - that column to the end of its Activ
     - ``cnt_c_activ_enclosure`` (Cnt.c)
   * - ``off_ROW_bare``
     - gate to gate across a shared diffusion with no contact
     - ``gat_b1_gate_space`` (Gat.b1)
   * - ``off_ROW_break``
     - Activ end to Activ start at a break
     - ``act_b_activ_space`` (Act.b); Cnt.b between the two columns follows
       from it and Cnt.c, which the template checks

On top of its kind, each gap takes a spacer (``sp_ROW_K``, after the contact of
a shared diffusion, between the Activ ends of a break), and each row a start
offset (``start_ROW``). A spacer gives a paired gate or a wire the room that no
kind gives. The rows end 0.105 um inside the cell's side edges
(``cell_edge``, half of Act.b), so that any two cells abut; a shifter's rows
start past its island instead.

The objective is lexicographic: the width in sites, then the length of Activ
(every extra um of drain is junction leakage in standby), then the sum of the
spacers and start offsets, then the gates left unpaired, the sum of the net
spans, the left packing, the gate x weighted by a rank for each finger, and
last the flips. The first three terms are proven at each step. The rest only
choose among placements that tie on them, and CP-SAT gives each of those stages
0.2 units of work, so a stage may stop short without changing the status.

The placement model bounds the routing demand. At every contact column and
every gate, the nets whose span crosses it in each band of Metal1 tracks may
not outnumber the band's tracks less those that the pieces standing there
block: the contact's own Metal1, the pad of a gate, and for a column of a net
that has pieces in both rows the track by which it must enter the gap, where
its own contact Metal1 does not cover that track already. The
loop keeps two copies of the model. The Metal1 copy puts every net on one
trunk in the band that its rows allow (tracks 5 to 7 for a net in both rows),
and the jumper copy only bounds the nets of one row by that row's tracks.

Routing model
-------------

The routing model takes one placement as fixed. Each signal net has one
horizontal trunk on one of the signal tracks 2 to 10. Contact columns run
vertically from their diffusion to the trunk, and VSS and VDD columns run to
their rails. Gate contacts sit on their own track and rise or fall to the trunk
when it is on another track. A piece of the n row reaches tracks 2 to 7 and a
piece of the p row tracks 5 to 10, so no Metal1 crosses the other row; the pad
of a paired gate stays in the gap. Each vertical piece records which tracks it
covers: those under its own contacts' Metal1 (which depends on the width of its
device), those on the way to its trunk and, for a supply column, those on the
way to its rail. A trunk of another net keeps M1.b from every piece that covers
its track. Each port's trunk reaches over one Metal2 track
(x = 0.24 + k x 0.48 um), and no two ports share a Metal2 track. The trunk of a
port is drawn at the 0.21 um height of a Via1 landing along its whole length.

With jumpers, every net may take a second trunk on any track its pieces reach,
each piece chooses one of the two, and the two are joined by a vertical Metal2
jumper on a Metal2 track, with a Via1 on each trunk (V1.a, V1.c1, Mn.a, Mn.c,
M2.c1 and Mn.d set its size). A jumper never shares a Metal2 track with a port
or with the VDDL pin, and the first trunk is the left one.

Every rule between metal shapes stays its own named group.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - group
     - keeps
   * - ``m1_b_vertical``, ``m1_b_trunk``, ``m1_b_island``
     - Metal1 spacing between pieces of different nets, and to the island's
       VDDL wiring (M1.b)
   * - ``coverage``, ``band_tracks``, ``tracks``, ``trunk_span``
     - which tracks each vertical piece covers, that a piece reaches only
       trunks in its own row or the gap, and that a trunk spans its pieces
   * - ``edge_metal1``
     - Metal1 0.09 um inside the side edges (half of M1.b)
   * - ``m1_d_area``
     - the area of a net that has no diffusion contact, such as an input (M1.d)
   * - ``pin_access``
     - each port covers its own Metal2 track with room for a Via1 landing
   * - ``via1_landing``, ``mn_b_metal2``, ``trunk_choice``, ``trunk_order``
     - a jumper lands on both trunks of its net, no two Metal2 uses share a
       track, each piece hangs on one trunk, and the first trunk is the left one

Its objective is the number of jumpers, then the wire length (trunk spans plus
the vertical distance from each terminal's home track to its trunk), then the
trunk ends, the track indices and last the Metal2 track of each port weighted by
its place in the port list. For the cells of the library every stage of it is
proven.

The loop
--------

The loop is a branch and bound over orders, where an order is the slots,
flips, sharing and pairs of a placement.

1. Solve the Metal1 copy of the placement model to its optimum, outside the
   cuts so far.
2. Route that placement in Metal1. If it routes, it is the result, because no
   uncut placement scores lower.
3. If it does not, solve the placement model and the routing model as one,
   with the order held and the spacers free. This repair either proves that no
   spacers let the order route or gives the best spacers that do, which is a
   candidate. A repair that stops at its work limit leaves the result
   ``feasible``. The placement is also routed with jumpers and kept in case the
   loop stops at its limit.
4. Cut the order (with every spacer), and go to step 1. Stop when the next
   placement cannot beat the best candidate.

When the Metal1 search is done, the same search runs on the jumper copy for a
placement that is narrower or shorter in Activ than the Metal1 result, since a
jumper may only win by saving width or Activ. The loop stops after a fixed
number of placements (40, ``--limit`` sets it). A cell that reaches it is
written with its best jumper layout and status ``limit``, counts as not
closed, and must have a ``plan:place:CELL`` row on the pending list.

The plan had a cut forbid an order with its spacers or smaller ones. That cut
let the loop walk through the spacers of an order that can never route, one
placement at a time, so the repair step proves the order dead (or finds its
best spacers) before it is cut whole.

Solvers
-------

CP-SAT runs with seed 1, ``interleave_search`` and two workers, a constant of
the code, because its results differ between 1, 2 and 4 workers. It first
finds any solution with no objective and then minimises the terms one after
another, each stage hinted with the last solution and each term fixed at its
optimum, or bounded by its best value where a stage stops at its limit. Each
stage stops after 200,000 conflicts or 10 units of CP-SAT's deterministic
time (0.2 for the tie-breaks), which is a count of work and not of seconds. A
rerun therefore gives the same script on any machine with the same OR-Tools
version, which ``pyproject.toml`` pins. Every model is built in sorted order,
and a test serialises the models of ``gestep_nand2_1`` and
``gestep_ls_wilson_1`` under two hash seeds and requires the same text.

The solve runs in a worker thread so that Ctrl-C reaches Python at once. The
interrupt stops the search, ``place`` prints one line and exits non-zero, and
no layout script is written or changed: a script is written to a draft beside
its final name, checked, and only then renamed. A script that fails the check
is renamed too, so that a listed miss keeps its layout. During the z3 check z3
takes the signal inside a query and answers unknown, which stops ``place`` the
same way; between queries the signal only sets a flag, because a
KeyboardInterrupt raised inside z3's Python layer can be lost in a destructor.

The z3 check
------------

``python -m gestep solve CELL --solver z3 --check`` reads the solution block
of ``layout/gestep_CELL.py`` without running the script and proves four things,
each as its own step. z3 runs one worker with an rlimit of 50 million for each
query, and an undecided query fails the check. With ``--pending
signoff/pending``, a cell that has a ``plan:place`` row may leave its proof
undecided, or its optimum open where z3 finds a layout that scores as well or
better, and is printed as a listed miss. A violated constraint, a wrong header
or a cut order that routes fails the check whatever the list holds; ``place
--check --pending`` judges its scripts by the same rule.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - proof
     - holds when
   * - constraints
     - no constraint group of either model is violated by the solution block,
       and the scores are those that its header claims
   * - cuts
     - each cut placement does not route in its mode (Metal1 or jumpers) as it
       was placed, and no spacers let its order route at a placement score
       below the chosen layout's
   * - placement
     - no order outside the cuts that the Metal1 crossing bound admits scores
       lower, and none outside the cuts is narrower or shorter in Activ; for a
       jumper layout, no order outside the cuts scores lower, and none that the
       Metal1 crossing bound admits is as narrow and as short. An order cut in
       the Metal1 search is proven dead in Metal1 only, not with jumpers
       (``plan:placer:metal1_proof``)
   * - routing
     - with the chosen placement, no routing scores lower or the same
   
The placement proof is on the proven terms (width, Activ, spacers) only,
because the tie-breaks are not proven. A cut whose placement ties the chosen
one on those terms can therefore be dropped from the block unseen
(``plan:placer:tie_proof``). z3 counts its rlimit for the whole process, so a
query's spend depends on what ran before it in the same process; the figures
of the closure table move by up to 40 % with the order of the cells. ``place --check`` and ``place --all``
run the check on each script before it is put in place and print the closure
table, with the loop count, conflicts, width, jumpers, wire length, CPU time,
z3's verdict and CPU time, and the largest rlimit spend of each proof. A proof
that used more than a quarter of its rlimit is reported as ``heavy`` and the
cell counts as not closed. Without ``--check``, ``solve`` solves the placement
model in z3 from scratch and sets its optimum beside CP-SAT's.

Hints
-----

A cell that the loop does not place may have a hint file,
``cells/gestep_CELL.hints.toml``. It holds ``model = "single"``, which places
the cell with the first release's single model (placement and routing at once,
with free column positions, as described in the placer report). It may also
hold ``sites = N``, which replaces that model's own bound on the width (the
longer row's length plus one site and half a site for each net); the z3 check
builds the model with the same bound. Such a cell counts as not closed and
needs its ``plan:place:CELL`` row. Both shifters have one, because the loop
finds no routable placement of either within the limits (placer report).
``gestep_ls_wilson_1`` also raises the bound to 50 sites: at its own 44 sites
the single model finds no layout within its conflict limit.
