Placer closure and the z3 cross-check
=====================================

Every cell of the library is placed by CP-SAT, and z3 then checks the written
solution under the same constraints: first that it violates no constraint
group, then that no solution scores lower. Both back ends compile the one
solver-neutral model, so no constraint is written twice.

Closure
-------

``python -m gestep place --all`` gave this table (CPU time is the model build
and the CP-SAT solve, one worker, seed 1, at most 200,000 conflicts):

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
     - 9
     - 3
     - 0
     - 1.38
     - confirms
   * - ``gestep_nand2_1``
     - optimal
     - 29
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
     - 36
     - 3
     - 0
     - 2.60
     - confirms

All five closed with no hint file, and no cell is on the list of misses.

CP-SAT beside z3
----------------

``python -m gestep solve --all --solver z3`` solved each model with CP-SAT and
with z3 from scratch in one process, then ran the z3 check on the CP-SAT
solution. z3 minimises by descent: it finds a solution, asks for one that
scores lower, and stops when none exists. The resource count (rlimit) of the
check is what that check spent of its limit of 50,000,000.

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
     - 0.00
     - 0
     - 0.02
     - 0
     - 147
     - 0.00
   * - ``gestep_inv_1``
     - 2
     - 92
     - 187
     - 9
     - 0.02
     - 31
     - 0.38
     - 52
     - 85,216
     - 0.32
   * - ``gestep_nand2_1``
     - 4
     - 283
     - 642
     - 29
     - 0.05
     - 5,861
     - 30.02
     - 1,292
     - 10,177,988
     - 5.59
   * - ``gestep_tap``
     - 0
     - 3
     - 3
     - 0
     - 0.00
     - 3
     - 0.01
     - 0
     - 582
     - 0.00
   * - ``gestep_tie``
     - 2
     - 113
     - 229
     - 36
     - 0.01
     - 96
     - 0.82
     - 143
     - 346,982
     - 0.81

The objectives of the two back ends are equal for all five cells, and the check
confirms every CP-SAT solution. z3's conflict counts move from run to run by up
to a factor of two on the same model, so they are a scale, not a figure to
compare.

Growth with device count
------------------------

From two devices (``gestep_inv_1``, ``gestep_tie``) to four
(``gestep_nand2_1``), the model grows about threefold in variables and
constraints and CP-SAT's conflicts grow about threefold. z3's descent grows 60
to 190 times in conflicts and 37 to 79 times in CPU time, and the check grows
9 to 25 times in conflicts and 29 to 120 times in rlimit. The pairwise
spacing constraints between pieces of Metal1 grow with the square of the
column count, so ``gestep_dfrbp_1`` (about 26 devices) and the shifters will
not close in z3 from scratch, and the check of ``gestep_nand2_1`` already
spends a fifth of its limit. An undecided check fails, so before those cells
are drawn the model needs fewer pairwise terms (for example, constraints only
between columns that can meet in x) or the check a larger limit by count.
