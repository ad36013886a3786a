Placer closure and the z3 cross-check
=====================================

Every cell of the library is placed by the loop of the placement model and
the routing model, except the two shifters, which their hint files send to
the first release's single model. z3 then checks each written script with the
four proofs of the placer design (The z3 check).

Closure of the library
----------------------

``python -m gestep place fill_1 inv_1 nand2_1 tap tie --check`` gave the first
five rows, and ``python -m gestep place CELL --check --pending
signoff/pending`` the two shifters, on this machine with other jobs running. CPU time
is the model builds and the CP-SAT solves, two workers for the loop and one for
the single model, seed 1. The rlimit columns give the largest spend of any
query of each proof, in millions, against a limit of 50.

.. list-table::
   :header-rows: 1

   * - cell
     - status
     - placements
     - width (sites)
     - jumpers
     - wire (um)
     - CP-SAT CPU (s)
     - z3
     - z3 CPU (s)
     - rlimit: constraints, cuts, placement, routing
   * - ``gestep_fill_1``
     - optimal
     - 1
     - 1
     - 0
     - 0.00
     - 0.04
     - confirms
     - 0.05
     - 0, 0, 0, 0
   * - ``gestep_inv_1``
     - optimal
     - 1
     - 3
     - 0
     - 1.38
     - 0.15
     - confirms
     - 0.50
     - 0, 0, 0.04, 0.02
   * - ``gestep_nand2_1``
     - optimal
     - 2
     - 5
     - 0
     - 3.40
     - 1.92
     - confirms
     - 2.43
     - 0, 0.13, 0.19, 0.07
   * - ``gestep_tap``
     - optimal
     - 1
     - 4
     - 0
     - 0.00
     - 0.03
     - confirms
     - 0.03
     - 0, 0, 0, 0
   * - ``gestep_tie``
     - optimal
     - 1
     - 5
     - 0
     - 2.40
     - 0.33
     - confirms
     - 1.27
     - 0, 0, 0.09, 0.07
   * - ``gestep_ls_wilson_1``
     - feasible (single model)
     - 1
     - 50
     - 5
     - 76.92
     - 227.19
     - undecided (listed miss)
     - 16.14
     - first release's check
   * - ``gestep_ls_xlatch_1``
     - feasible (single model)
     - 1
     - 60
     - 4
     - 71.90
     - 324.28
     - undecided (listed miss)
     - 23.88
     - first release's check

The five small cells close in Metal1 with every proof far under its limit, in
2.5 CPU-s of CP-SAT and 4.3 CPU-s of z3 together. ``gestep_inv_1``,
``gestep_tap`` and ``gestep_fill_1`` draw the same geometry as the first
release. ``gestep_tie`` has its n device under the left p gate now.
``gestep_nand2_1`` keeps 5 sites but pairs only A: the n row is shorter (Activ
1.83 against 1.96 um), and B has a gate contact on track 5 and one on track 7,
joined by a short Metal1 wire. Its first placement, with B paired, does not
route in Metal1 at any spacers and routes with one jumper, so the loop cuts it
(design review T3). The views of both cells were characterised again; their
delays moved by less than 1 % and the standby supply stays at 0.85 V.

``gestep_ls_wilson_1`` is not placed by the loop. ``python -m gestep place
ls_wilson_1 --limit 1`` with the CDL alone (no hint file) gave a first
placement 48 sites wide. Its order is proven dead in Metal1 at any spacers, the
placement does not route with jumpers either, and the placement, the repair and
the jumper routing took 226 CPU-s of CP-SAT. Nor do the gate positions of the
committed layout route once every contact column sits at its least offset: the first release's layout moved contact columns away
from their gates to make room for the wires, which the placement model does
not allow. The single model kept its layout of the last release byte for
byte (53 sites, 25.44 by 5.04 um) in 718 CPU-s. These figures are of the
first sizes. The present cell, with MFB driven by X under MNB and MPX in place
of the feedback inverter, fares no better in the loop: ``python -m gestep
place ls_wilson_1 --limit 20`` with no hint file cut 20 placements of 39 sites,
each dead in Metal1 at any spacers, in 926 CPU-s, and found none that routes
with jumpers. Its hint file raises the single model's width bound from its
own 44 sites to 50, at which the model places it at 50 sites in 227 CPU-s
(``make place``) against the aim of 120 s; z3 cannot decide its optimality.

Figures to reach
----------------

.. list-table::
   :header-rows: 1

   * - figure
     - aim
     - now
   * - ``gestep_ls_wilson_1`` CP-SAT CPU
     - at most 120 s, placement optimum proven
     - 227 s in the single model, feasible only
   * - ``gestep_ls_wilson_1`` width
     - 53 sites or fewer
     - 50 sites (single model)
   * - ``gestep_ls_wilson_1`` z3 check
     - decided, each proof under a quarter of its rlimit
     - undecided
   * - all drawn cells, CP-SAT
     - at most 300 CPU-s for all twelve
     - 554 s for the seven drawn (the closure table above)
   * - all z3 checks
     - at most 300 CPU-s for all twelve
     - 44 s for the seven drawn, the two shifters' undecided
   * - ``gestep_nand2_1``
     - 5 sites, no jumper
     - 5 sites, no jumper
   * - small cells
     - inv_1 3, tie 5, tap 4, fill_1 1 sites or fewer
     - the same
   * - closure cases
     - every case closes and z3 decides
     - two of six close (below)

Closure cases
-------------

``python -m gestep place --all --limit 5 --check --cells-dir
tests/cases/place/closure`` gave this table. The test runs the folder with the
same limit of five placements, to stay within its budget.

.. list-table::
   :header-rows: 1

   * - cell
     - status
     - placements
     - width (sites)
     - jumpers
     - CP-SAT CPU (s)
     - z3
   * - ``aoi21_1``
     - not closed
     - 5
     - 
     - 
     - 160.92
     - 
   * - ``buf_2``
     - optimal
     - 5
     - 7
     - 0
     - 9.96
     - confirms
   * - ``inv_4``
     - limit
     - 5
     - 8
     - 1
     - 3.69
     - confirms
   * - ``nand3_1``
     - not closed
     - 5
     - 
     - 
     - 54.94
     - 
   * - ``nor2_1``
     - optimal
     - 2
     - 5
     - 0
     - 6.47
     - confirms
   * - ``nor2fold_1``
     - not closed
     - 5
     - 
     - 
     - 13.41
     - 

In ``aoi21_1``, ``nand3_1`` and ``nor2fold_1`` every one of the first five
orders is proven dead in Metal1 at any spacers, because the crossing bound
admits orders that cannot route (design review P2). The first release's single
model routes ``aoi21_1`` at 8 sites in Metal1, and its placement, put into the
new placement model with its order held, routes there too. So the routing
model is not at fault, but the loop reaches that order only after many others.
``inv_4`` stops at the limit with the one-jumper layout that the first of its
placements gave.

``tests/cases/place/large`` holds the netlist of the drawn
``gestep_ls_xlatch_1`` and two cells written from the planned topologies.
``python -m gestep place ls_xlatch_1`` with no hint file gave the first row,
and ``python -m gestep place CELL --check --limit 3 --cells-dir
tests/cases/place/large`` the other two, one process each with other jobs
running:

.. list-table::
   :header-rows: 1

   * - cell
     - fingers
     - result
   * - ``gestep_ls_xlatch_1``
     - 12 and the island
     - the drawn netlist: 40 orders proven dead at 59 sites, none routes with
       jumpers, no layout, 4,726 CPU-s (run with the loop's own limit of 40;
       the cell is drawn by the single model)
   * - ``gestep_lsdrv_4``
     - 35 and the island
     - no first placement after 929 CPU-s (stopped)
   * - ``gestep_dfrbp_1``
     - 28
     - no first placement after 898 CPU-s (stopped)

The last two runs came before the last two changes to the loop, which touch
only the spare jumper layout and the count at the limit. The loop places none
of the three (``plan:placer:model_size``). ``gestep_ls_xlatch_1`` is drawn by
the single model through its hint file, as ``gestep_ls_wilson_1`` is.

CP-SAT beside z3
----------------

``python -m gestep solve fill_1 inv_1 nand2_1 tap tie --solver z3`` solved each
small cell's placement model with CP-SAT and with z3 from scratch. z3 minimises
by descent, with an rlimit of 400,000,000 for each step. The optima are equal
for all five cells.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - variables
     - constraints
     - CP-SAT conflicts
     - CP-SAT CPU (s)
     - z3 conflicts
     - z3 CPU (s)
   * - ``gestep_fill_1``
     - 0
     - 1
     - 0
     - 0
     - 0.02
     - 0
     - 0.03
   * - ``gestep_inv_1``
     - 2
     - 42
     - 69
     - 0
     - 0.07
     - 21
     - 11.28
   * - ``gestep_nand2_1``
     - 4
     - 93
     - 193
     - 1
     - 0.29
     - 179
     - 2.43
   * - ``gestep_tap``
     - 0
     - 3
     - 3
     - 0
     - 0.01
     - 2
     - 0.02
   * - ``gestep_tie``
     - 3
     - 69
     - 139
     - 0
     - 0.13
     - 210
     - 18.28

Model size
----------

The placement model of ``gestep_nand2_1`` has 93 variables and 193
constraints, and its routing model 145 and 303, against 290 and 768 for the
first release's single model. The Metal1 copy with the crossing bound has 237
variables. The shifter's placement model has 479 variables and 1,304
constraints, 1,235 with the crossing bound, and the single model 2,900 and
12,629. The crossing bound grows with the product of the nets and the pieces,
and the repair solve of one order is as large as the single model with the
order held.
