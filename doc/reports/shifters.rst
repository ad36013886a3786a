Wilson shifter beside the kit's LevelUp
=======================================

``gestep_ls_wilson_1`` is our level shifter, built from sg13_hv devices only,
with an input inverter on VDDL, two pull-downs, a Wilson current mirror with a
keeper and an output inverter on VDD. ``sg13g2_LevelUp`` from the kit's
``sg13g2_io`` library is a cross-coupled hv latch (nets ``lvld`` and
``lvld_n``) driven by a thin-oxide (sg13_lv) input inverter on its 1.2 V
supply.

Both cells were run through the same three testbenches
(``benches/ls_wilson_edges.sp``, ``benches/ls_wilson_static.sp`` and
``benches/ls_wilson_minvddl.sp``) at tt, 25 C and VDD 3.3 V, first with VDDL at
1.2 V and then at each cell's own lowest VDDL.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - ``gestep_ls_wilson_1``, VDDL 1.2 V
     - ``sg13g2_LevelUp``, VDDL 1.2 V
     - ``gestep_ls_wilson_1``, VDDL 0.755 V
     - ``sg13g2_LevelUp``, VDDL 0.888 V
   * - rise delay into 5 fF (ps)
     - 419 [A]
     - 531 [E]
     - 5562 [G]
     - 41012 [H]
   * - fall delay into 5 fF (ps)
     - 1655 [A]
     - 615 [E]
     - 5276 [G]
     - 86665 [H]
   * - rise transition (ps)
     - 185 [A]
     - 98 [E]
     - 2659 [G]
     - 197 [H]
   * - fall transition (ps)
     - 386 [A]
     - 110 [E]
     - 499 [G]
     - 174 [H]
   * - energy per toggle (fJ)
     - 578 [A]
     - 768 [E]
     - 1479 [G]
     - 15687 [H]
   * - VDD current, A = 0 (pA)
     - 0.50 [B]
     - 1.19 [E]
     - 0.50 [D]
     - 1.19 [F]
   * - VDD current, A = 1 (pA)
     - 0.69 [B]
     - 0.58 [E]
     - 0.69 [D]
     - 0.58 [F]
   * - VDDL current, A = 0 (pA)
     - 0.028 [B]
     - 170 [E]
     - 0.021 [D]
     - 98 [F]
   * - VDDL current, A = 1 (pA)
     - 0.043 [B]
     - 154 [E]
     - 0.039 [D]
     - 113 [F]
   * - lowest VDDL (V)
     - 0.755 [C]
     - 0.888 [E]
     -
     -

The letter after each figure names the command that printed it. Every command
was run from the project root with ``PDK_ROOT=/opt/pdk``.

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - A
     - ``signoff sim signoff/gestep.toml ls_wilson_edges --schematic --corner typ_3p30V_25C --out build/levelup/signoff_ls_wilson_edges``
   * - B
     - ``signoff sim signoff/gestep.toml ls_wilson_static --schematic --corner typ_3p30V_25C --out build/levelup/signoff_ls_wilson_static``
   * - C
     - ``signoff sim signoff/gestep.toml ls_wilson_minvddl --schematic --corner typ_3p30V_25C --out build/levelup/signoff_ls_wilson_minvddl``
   * - D
     - ``signoff sim signoff/gestep.toml ls_wilson_static --schematic --corner typ_3p30V_25C --at vddl=0.754687 --out build/levelup/signoff_ls_wilson_static_low``
   * - E
     - ``build/venv/bin/python benches/levelup_compare.py``
   * - F
     - ``build/venv/bin/python benches/levelup_compare.py --vddl 0.8875 benches/ls_wilson_static.sp``
   * - G
     - ``signoff sim signoff/gestep.toml ls_wilson_edges --schematic --corner typ_3p30V_25C --at vddl=0.754687 --out build/levelup/signoff_ls_wilson_edges_low``
   * - H
     - ``build/venv/bin/python benches/levelup_compare.py --vddl 0.8875 benches/ls_wilson_edges.sp``

The lowest VDDL comes from a bisection that stops within 10 mV, well below
the 0.13 V between the two cells. The runs at the lowest VDDL used
the exact values of the search (0.754687 V and 0.8875 V).

How the kit cell is run
-----------------------

``benches/levelup_compare.py`` takes our decks unchanged and rewrites each
instance line of ``gestep_ls_wilson_1`` into ``sg13g2_LevelUp`` with the kit's
port order (``vdd iovdd vss i o``, so VDDL, VDD, VSS, A, X). Our mirror node
``MOUT`` has the polarity of the kit's ``lvld_n``, so a ``.nodeset`` on
``MOUT`` becomes one on ``lvld_n`` and the opposite rail on ``lvld``, and the
entries for our other inner nets are dropped. Each input state of the static
testbench therefore still starts in its own latch state. The script adds the
kit's lv and hv models at ``mos_tt``, the ``sg13g2_io`` netlist, ``.temp 25``
and the supplies, runs each deck in its own folder under ``build/levelup/``
with one ngspice thread, and stops with an error on any ngspice error, failed
measure or missing figure. For example, a deck that probes ``v(xdut.diode)``
is refused, because the kit cell has no such net.

Static current and the thin-oxide input
---------------------------------------

The kit's input inverter is the only device on its 1.2 V supply, and it is
thin oxide. Its leakage sets the VDDL current at 170 pA with A = 0 and 154 pA
with A = 1 (run E). We expected about 170 pA at the typical corner, and run E
agrees for A = 0. Ours draws 0.03 to 0.04 pA from VDDL (run B), so the kit cell
takes thousands of times more from the low supply, while both take about 1 pA
from VDD. At the kit cell's lowest VDDL the current falls to 98 pA and 113 pA
(run F), which is still two orders of magnitude above our cell's total.
Note that part of the kit cell's leakage is gate tunnelling through the thin
oxide, which also flows through pin A. With A = 1 the testbench's own source
on A supplies that share and it is not counted, so in a real design the driver
of A, on VDDL, adds to the figure in the table.

Edges at the lowest VDDL
------------------------

The edge testbench holds each level of A for 100 ns, as the lowest-VDDL
testbench does, and looks for each edge of X only after the edge of A that it
follows. At its lowest VDDL our cell (run G) takes 5.6 ns to rise and 5.3 ns
to fall. Its rise is slow because MNA barely beats the keeper there. Just
below that VDDL the output rises, dips below VDD/2 and rises again, which the
lowest-VDDL testbench counts as a failure. The kit cell at its own lowest VDDL (run H)
takes 41 ns to rise and 87 ns to fall, and its cross-coupled pair fights the
pull-downs for that long, so it draws 15.7 pJ per toggle.

Input load
----------

Pin A of our cell drives MNA (2.96/0.60 um) as well as the input inverter,
which is 2.4 um2 of hv gate. At about 4.8 fF/um2 of oxide that is about 12 fF
by hand, not counting overlaps, so the VDDL-domain driver supplies about
14 fC and 17 fJ for each rise to 1.2 V. The energy in the table leaves that
charge out. The kit cell's input is a thin-oxide inverter with a smaller gate
load.

What was not run
----------------

These are schematic simulations only. Neither cell has been extracted from a
layout, so no wiring capacitance is included, and ``gestep_ls_wilson_1`` has
no layout yet. Only tt at 25 C and VDD 3.3 V was run for both cells, with no
mismatch samples. Our own slow, fast and skewed corners were not run on the
kit cell, and the VDDL-off, power-down and power-up testbenches were not run
on it either.
