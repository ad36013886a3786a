Placer closure and the z3 cross-check
=====================================

Every cell of the library is placed by CP-SAT, and z3 then checks the written
solution under the same constraints: first that it violates no constraint
group, then that no solution scores lower. Both back ends compile the one
solver-neutral model, so no constraint is written twice.

Closure
-------

``python -m gestep place --all`` gave this table (CPU time is the model build
and the CP-SAT solve, one worker, seed 1, at most 200,000 conflicts over all
stages of the lexicographic solve):

.. list-table::
   :header-rows: 1

   * - cell
     - status
     - conflicts
     - width (sites)
     - Metal2 segments
     - wire length (um)
     - z3
   * - ``gestep_fill_1``
     - optimal
     - 0
     - 1
     - 0
     - 0.00
     - confirms
   * - ``gestep_inv_1``
     - optimal
     - 8
     - 3
     - 0
     - 1.38
     - confirms
   * - ``gestep_nand2_1``
     - optimal
     - 118
     - 5
     - 0
     - 2.48
     - confirms
   * - ``gestep_tap``
     - optimal
     - 0
     - 4
     - 0
     - 0.00
     - confirms
   * - ``gestep_tie``
     - optimal
     - 246
     - 5
     - 0
     - 2.26
     - confirms

All five closed with no hint file, and no library cell is on the list of
misses. ``tests/cases/place/closure`` holds six more cells that the library
does not have yet. ``gestep_nor2_1`` and ``gestep_buf_2`` close there, and four
are listed misses: ``inv_4`` and a NOR with folded series pMOS are infeasible
in this model, and for ``nand3_1`` and ``aoi21_1`` CP-SAT finds the optimum but
the z3 check stays undecided within its limit.

CP-SAT beside z3
----------------

``python -m gestep solve --all --solver z3`` solved each model with CP-SAT and
with z3 from scratch in one process, then ran the z3 check on the CP-SAT
solution. z3 minimises by descent: it finds a solution, asks for one that
scores lower, and stops when none exists, with a resource limit (rlimit) of
400,000,000 for each step. The check proves three things (no constraint group
violated, no lower score, no other layout at the same score) with a limit of
50,000,000 for each proof, and its rlimit column is what it spent.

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
     - 0.02
     - 0
     - 307
     - 0.01
   * - ``gestep_inv_1``
     - 2
     - 92
     - 187
     - 8
     - 0.03
     - 32
     - 0.34
     - 171
     - 186,468
     - 0.36
   * - ``gestep_nand2_1``
     - 4
     - 283
     - 642
     - 118
     - 0.24
     - 6,383
     - 88.88
     - 1,873
     - 15,867,098
     - 14.10
   * - ``gestep_tap``
     - 0
     - 3
     - 3
     - 0
     - 0.00
     - 3
     - 0.01
     - 0
     - 1,322
     - 0.01
   * - ``gestep_tie``
     - 3
     - 178
     - 405
     - 246
     - 0.13
     - 696
     - 5.58
     - 1,177
     - 3,348,255
     - 4.66

The objectives of the two back ends are equal for all five cells, and the check
confirms every CP-SAT solution. z3's conflict counts move from run to run by up
to a factor of two on the same model, so they are a scale, not a figure to
compare.

Growth with device count
------------------------

From two devices (``gestep_inv_1``) to three (``gestep_tie``) and four
(``gestep_nand2_1``), the model grows about threefold in variables and
constraints for each doubling, and CP-SAT stays under a third of a CPU-second.
z3's descent grows from 0.3 s to 5.6 s and 89 s, and the check from 0.4 s to
4.7 s and 14 s, with its rlimit growing about eightyfold from two devices to
four. The pairwise spacing constraints between pieces of Metal1 grow with the
square of the column count. A six-device stack (``nand3_1`` in the closure
cases) already leaves the check undecided, and in the fresh review of the
first cells the kit's flip-flop topology (about 26 devices) gave a model of
some 22,000 variables in which CP-SAT found no layout within its limit. An undecided check fails, so before the
flip-flop and the shifters are drawn the model needs fewer pairwise terms (for
example, constraints only between columns that can meet in x).
