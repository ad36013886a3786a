Placer closure and the z3 cross-check
=====================================

Every cell of the library is placed by CP-SAT, and z3 then checks the written
solution under the same constraints: first that it violates no constraint
group, then that no solution scores lower, and for a solution that claims the
optimum also that no other layout scores the same. Both back ends compile the one
solver-neutral model, so no constraint is written twice.

Closure
-------

``python -m gestep place CELL --check`` gave this table, the five small cells
in one run and ``gestep_ls_wilson_1`` in another, on this machine with other
jobs running. CPU time is the model builds and the CP-SAT solves, one worker, seed 1: the Metal1 model, then
either the proof that Metal2 saves no site or the model with Metal2, each
stage stopping at 200,000 conflicts or 10 units of deterministic time.

.. list-table::
   :header-rows: 1

   * - cell
     - status
     - conflicts
     - CPU (s)
     - width (sites)
     - Metal2 jumpers
     - wire length (um)
     - variables/constraints
     - z3
   * - ``gestep_fill_1``
     - optimal
     - 0
     - 0.01
     - 1
     - 0
     - 0.00
     - 1/0
     - confirms
   * - ``gestep_inv_1``
     - optimal
     - 8
     - 0.19
     - 3
     - 0
     - 1.38
     - 98/217
     - confirms
   * - ``gestep_nand2_1``
     - optimal
     - 177
     - 0.81
     - 5
     - 0
     - 2.48
     - 290/768
     - confirms
   * - ``gestep_tap``
     - optimal
     - 0
     - 0.01
     - 4
     - 0
     - 0.00
     - 3/3
     - confirms
   * - ``gestep_tie``
     - optimal
     - 254
     - 0.53
     - 5
     - 0
     - 2.26
     - 188/502
     - confirms
   * - ``gestep_ls_wilson_1``
     - feasible
     - 423,652
     - 608.65
     - 53
     - 5
     - 71.75
     - 2,900/12,629
     - undecided (listed miss)

The five small cells keep their layouts of the last release: the scripts
changed only in the model's new variables and weights, and the geometry that
they draw is the same line for line. Each closes in the Metal1 model, and
CP-SAT proves that no layout with a Metal2 jumper saves a site.

``gestep_ls_wilson_1`` has no solution in the Metal1 model, so it is placed
with Metal2. Every stage after the first solution stops at its work limit, so
the cell closes as feasible: its width of 53 sites is the most that the placer
offers it (the longest row plus one site, plus half a site for each of its
eight nets) and is not proven least, and neither are its five jumpers or its
wire. A fresh review showed with CP-SAT alone that 52 and 51 sites and four
jumpers at 53 sites are infeasible in the model before its last fixes, so the
width and jumper count are likely least, but nothing in the flow proves it.
z3 confirms that the written solution holds every constraint group and scores
what its header claims, and then cannot decide within its rlimit whether a
lower score exists. That undecided check fails, and the cell passes ``make
place`` only as the listed miss ``plan:place:gestep_ls_wilson_1``. The cell
is 25.44 by 5.04 um (128.2 um2), against 4.75 by 20.04 um (95.2 um2, the
extent of its drawn shapes) for the kit's ``sg13g2_LevelUp`` in the IO
library. Most of its width is the VDDL island with its PWell (the p row
starts at 8.23 um) and the keeper's 6 um gate.

The aim was two CPU-minutes for this cell. It takes about ten (609 s in the
run above), and the pending list holds that miss. Its search is slow because
a first legal layout is hard to find at 53 sites: with room for 59 sites
CP-SAT found one in 17,000 conflicts, but then did not get below 59 within
50,000 more.

``tests/cases/place/closure`` holds six cells that the library does not have
yet. ``gestep_nor2_1``, ``gestep_buf_2`` and ``inv_4`` close there; ``inv_4``,
infeasible with one trunk for each net, now closes with one Metal2 jumper and
z3 confirms it. The NOR with folded series pMOS routes with one jumper, but z3
leaves its proof undecided, so it stays a listed miss, as do ``nand3_1`` and
``aoi21_1``, whose proofs stay undecided.

Model size
----------

Two pieces of one net may overlap when they hang on the same trunk. That was
a variable for every pair and every net they could share; it is now one
variable for each pair, with the net implied by each piece carrying at most
one net. On the shifter's model before the review fixes below this cut the
variables from 3,236 to 2,636 and the conflicts to its first solution from
86,682 to 61,811. Pairs that cannot meet are left out: only pieces of the two
rows can meet, on the tracks that both can cover, and a trunk meets only the
pieces that can cover one of its tracks. ``cnt_b_contact_space`` is removed,
because Act.b and Cnt.c imply it (placer design).

The fresh review of the change then found that a piece and the other trunk of
its own net were allowed to come closer than M1.b, and that an unused trunk
could be drawn. Each piece now has a variable for every trunk of its net that
it may hang on, and the relief from M1.b holds only for that trunk. That
brought the shifter to 2,900 variables and 12,629 constraints. The small
cells' models are a little larger than in the last release
(``gestep_nand2_1`` from 283 to 290 variables), for the tracks over the rows.

CP-SAT beside z3
----------------

``python -m gestep solve CELL --solver z3`` solved each small cell's model with
CP-SAT and with z3 from scratch in one process (on the model before the review
fixes, which added two to four constraints to each of these cells), then ran the z3 check on the
CP-SAT solution. z3 minimises by descent: it finds a solution, asks for one
that scores lower, and stops when none exists, with a resource limit (rlimit)
of 400,000,000 for each step. The check proves three things (no constraint
group violated, no lower score, no other layout at the same score) with a
limit of 50,000,000 for each proof, and its rlimit column is what it spent.
The shifter is not in this table: z3 from scratch does not reach a solution of
its model within these limits.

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
     - check conflicts
     - check rlimit
     - check CPU (s)
   * - ``gestep_fill_1``
     - 0
     - 1
     - 0
     - 0
     - 0.01
     - 0
     - 0.05
     - 0
     - 324
     - 0.02
   * - ``gestep_inv_1``
     - 2
     - 98
     - 215
     - 8
     - 0.07
     - 30
     - 1.82
     - 176
     - 185,417
     - 0.36
   * - ``gestep_nand2_1``
     - 4
     - 290
     - 764
     - 141
     - 0.56
     - 10,851
     - 636.16
     - 1,052
     - 7,750,411
     - 15.74
   * - ``gestep_tap``
     - 0
     - 3
     - 3
     - 0
     - 0.01
     - 3
     - 0.02
     - 0
     - 1,322
     - 0.02
   * - ``gestep_tie``
     - 3
     - 188
     - 499
     - 295
     - 0.40
     - 437
     - 12.43
     - 1,001
     - 4,115,661
     - 8.65

The objectives of the two back ends are equal for all five cells, and the check
confirms every CP-SAT solution. z3's conflict counts move from run to run by up
to a factor of two on the same model, so they are a scale, not a figure to
compare. z3's descent on ``gestep_nand2_1`` grew from 89 s to 636 s with the
tracks over the rows, which it may now use.

Growth with device count
------------------------

From two devices (``gestep_inv_1``) to three (``gestep_tie``) and four
(``gestep_nand2_1``), the model grows about threefold in variables and
constraints for each doubling, and CP-SAT stays under a CPU-second. The
thirteen devices of ``gestep_ls_wilson_1`` with its second trunks give 2,900
variables and 12,629 constraints, and CP-SAT needs minutes. The pairwise
spacing constraints between pieces of Metal1 and trunks still grow with the
square of the piece count (740 pairs in the shifter). The kit's flip-flop
topology (about 26 devices) gave a model of some 22,000 variables in an
earlier review, so the flip-flop will need the pairs cut further, for example
by bounding each piece's x range so that pieces that can never meet get no
pair.
