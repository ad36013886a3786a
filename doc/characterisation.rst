Characterisation
================

``python -m gestep lib`` simulates the netlists that ``signoff extract`` writes
(``build/extracted/gestep_CELL.spice``) with ngspice and the kit's hv models,
and writes one Liberty library per corner into ``build/lib/``. ``make lib``
extracts and characterises from scratch, and ``make update`` copies the result
to ``lib/``. We characterise the extracted netlist because the sign-off's arc
check simulates exactly that netlist again.

Corners
-------

The two 3.3 V corners are locked in the specification, and the characteriser
reads them from the locked limits file.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - VDDL
     - temperature
   * - ``typ_3p30V_25C``
     - tt
     - 3.3 V
     - 1.2 V
     - 25 C
   * - ``slow_3p00V_125C``
     - ss
     - 3.0 V
     - 1.08 V
     - 125 C

VDDL supplies only the level shifters. Their input A swings from 0 to VDDL, as
it comes from the core domain, and their Liberty marks them as level shifters
(``is_level_shifter``, ``level_shifter_type : LH``) with VDDL as a ``pg_pin``
of its own in the ``voltage_map``.

The always-on logic also runs from a reduced supply in standby, and the logic
cells (``gestep_inv_1``, ``gestep_nand2_1`` and ``gestep_tie``) have a Liberty
at two more corners. ``python -m gestep standby`` picks the standby supply V_sb
from DC transfer and delay sweeps of every logic cell (the standby report) and
writes ``signoff/gestep_standby.toml``, the sign-off configuration of these
corners. ``make lib`` runs the study and characterises the standby corners after
the 3.3 V ones, and ``make test`` runs ``signoff run`` on both configurations.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - input slew index
   * - ``typ_standby``
     - tt
     - V_sb = 0.85 V
     - 25 C
     - 16 times the 3.3 V one
   * - ``slow_standby``
     - ss
     - 0.9 x V_sb = 0.765 V
     - -40 C, the slower of -40 and 125 C there
     - 128 times the 3.3 V one

The values are those of the committed configuration. Edges at the standby
supply are tens to hundreds of times slower than at 3.3 V, so each standby
corner widens its input slew index by the power of 2 that the study gives
(``index_scale`` in the corner's ``params``). Its tables take the nine-point
index of the table below with the slews times the scale, because with five
points the sign-off's checks between grid points missed by 5 to 8 %. At such a
corner the characteriser lengthens an arc's window by 4, 16 or 64 times until every point
settles; at the 3.3 V corners it tries 4 times once, which the fall of
``gestep_ls_xlatch_1`` needs, and an output still unsettled fails the run. The
shifters keep VDD at 3.3 V and are not in the standby library.

Method
------

Each timing arc is one ngspice run that sweeps its whole table inside one
``.control`` block: the input rises, the output settles, the input falls
and the output settles again. Side inputs sit at the state that sensitises the
arc; where several states do, each is run and every table entry takes the
worst of them. The input is a straight ramp whose 20 % to 80 % time is the
table's slew. Delays are measured at 50 % of each pin's own swing, slews from
20 % to 80 %, as the Liberty header states: a shifter's input at VDDL/2 and
its output at VDD/2. A run fails if the output has not settled within
1 % of its rail at the end of either half, and a failed measurement fails the
run, so no table entry is ever filled in.

The input falls one window after it rose, so an inner net that recovers more
slowly than that would leave the fall of the table off for an input held high
longer. Two rows of the sign-off cover this for ``gestep_ls_wilson_1``:
``wilson_fall_settled`` starts its fall from DC with A high and
``wilson_fall_held`` after A was high for 100 ns and 10 us, each at every
grid point against ``cell_fall``, within 5 % or 2 ps (``python -m gestep
held``, Level shifters, The falling edge).

STA reads a table between its grid points by bilinear interpolation, so the
index must be close enough for a straight line to stay within 5 % or 2 ps of
the cell. At 3.3 V the fall of a logic cell at a slow input crosses 0 ps, and
there the 2 ps is all that may be missed. The logic cells therefore take a
closer index at the 3.3 V corners, with slews 0.25 to 0.3 ns apart above
0.7 ns and loads 1.25 to 1.45 times apart from 3.5 to 150 fF. The shifters' delays are 1 ns
and more and bend little, so they keep nine points a side, as every cell does
at the standby corners. Each index has its own template in the Liberty
(``delay_14x15`` and ``delay_9x9``), and both hold the points that the
datasheets (0.1 ns, 0.02 pF) and the Verilog models (0.4 ns, 0.02 pF) read.

.. list-table::
   :header-rows: 1

   * - cells, corners
     - input slew (ns)
     - output load (pF)
   * - logic cells at 3.3 V
     - 0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.3, 1.6, 1.9, 2.2, 2.5, 2.75, 3.0
     - 0.001, 0.002, 0.0035, 0.005, 0.007, 0.01, 0.014, 0.02, 0.025, 0.032,
       0.04, 0.056, 0.08, 0.11, 0.15
   * - shifters at 3.3 V, and every cell at the standby corners (slews times
       ``index_scale``)
     - 0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1.2, 2.0, 3.0
     - 0.001, 0.002, 0.005, 0.01, 0.02, 0.04, 0.06, 0.1, 0.15

The same transients give the pin capacitance (the input source's charge over
the input's own swing, averaged over the table) and the energy per edge. The
energy is what the VDD and VDDL supplies deliver in each half, less the static
power over that half and the load's C x VDD^2 in the half where the output
rises, so the Liberty tables hold internal energy only. The static power comes
from two ``.op`` runs in the same deck, with the input high and low.
These transients use ``method=gear``, because they integrate currents.

Leakage comes from one ``.op`` per input state, with its ``when`` condition,
and ``cell_leakage_power`` is the mean over the states. Each state is solved
from scratch. An ``.op`` that started from the previous state's answer, or one
with ``abstol`` far below its default, settled on wrong points of tens of pW
in our runs. ``gestep_tap`` and ``gestep_fill_1`` carry area and power pins
only.

We take 0.1 fA from each supply as the resolution of the ``.op`` (0.1 fA x
VDD, plus 0.1 fA x VDDL for a shifter). ``gestep_tie`` has no path from VDD to
VSS in its netlist, and its ``.op`` gives between -0.0023 and 0.0063 fA at the
four corners, which is noise and was once written as a negative leakage. The
smallest real state, ``!A&!B`` of ``gestep_nand2_1`` at ``slow_standby``, draws
0.46 fA, and the sign-off's own ``.op`` agrees with ours within 0.2 %. A 1 fA
resolution would have covered five of the six logic states at
``slow_standby``. Written as that bound, one of them failed the sign-off's
leakage comparison (``!A&!B`` of ``gestep_nand2_1``, 0.000765 pW against its
0.0003495 pW), and written as 0, four of them failed.

A state below the resolution is written as the resolution itself, so the
figure stays an upper bound that a standby budget can use, with a comment on
the line:

.. code-block:: none

   value : 0.00033; /* below the .op resolution of 0.1 fA per supply, given as that bound */

A ``cell_leakage_power`` over such states carries a comment too, because it is
then an upper bound as well. A state that returns more than the resolution to
its supplies stops the run, as does a missing value. The datasheets print such
a state as ``< x`` with a note.

.. list-table::
   :header-rows: 1

   * - corner
     - resolution, single supply (pW)
     - resolution, shifter (pW)
   * - ``typ_3p30V_25C``
     - 0.00033
     - 0.00045
   * - ``slow_3p00V_125C``
     - 0.0003
     - 0.000408
   * - ``typ_standby``
     - 0.000085
     - no shifters
   * - ``slow_standby``
     - 0.0000765
     - no shifters

Today only ``gestep_tie`` is below the resolution, at every corner.

Every ngspice run is single-threaded and runs in its own folder under
``build/char/``. The runs go through a process pool sized to the cores.

Checks
------

* ``signoff run`` simulates each table again at grid points and bends, and
  checks pin capacitance, three leakage states and the energy sum of each pin.
* ``python -m gestep leakcheck`` writes its own decks, runs one ``.op`` for
  every Liberty leakage entry, and fails on an entry more than 5 % away (with a
  floor of 0.1 fA at the corner's VDD), a missing or doubled state, or a line
  it cannot read. An entry at the resolution passes only if its own ``.op`` lies
  within the resolution of zero, either sign. A negative entry, or one below
  the resolution that is not the resolution itself, fails.
* ``python -m gestep between`` reads every delay and slew table of the 3.3 V
  Liberty between its grid points, where STA interpolates. At the geometric
  mean of each pair of neighbouring slews and of neighbouring loads it runs the
  arc in a deck of its own, each edge from its DC state, and compares with the
  table's bilinear value within 5 % or 2 ps. A delay can be below 0 at a slow
  input and a light load, and there only the 2 ps holds. A table that misses
  must have its ``plan:between`` row on the pending list, and a listed table
  that passes fails the check, as do a missing netlist, an unread table and an
  output that has not settled. ``tests/test_between.py`` holds its decks to
  the Liberty within 1 % at one grid point, for an inverter and a shifter.
* ``tests/test_char.py`` compares the energy per edge of ``gestep_inv_1`` at
  one grid point with a deck of its own, one edge per run with a sense source
  in the supply. It tells the edges apart because only the rising output draws
  the load's C x VDD^2 from the supply.

Results
-------

In the ``make lib`` that took the closer index in, ``python -m gestep lib``
characterised the seven cells at both 3.3 V corners in 20 ngspice runs and
19.3 CPU-minutes (668 s of wall time on 8 workers, one corner after the other,
on a machine shared with other jobs). The fall of ``gestep_ls_xlatch_1``
outlasts the first window, so its arc runs twice and takes about half of that.
The standby corners took 2.0 CPU-minutes more. The figures below are from ``lib/typ_3p30V_25C/gestep_typ_3p30V_25C.lib``, beside the kit's
1.2 V cells in its own typical Liberty (``sg13g2_stdcell_typ_1p20V_25C``) at
the nearest grid point of the kit's tables (slew 0.0966 ns, load 0.0234 pF,
against our 0.1 ns and 0.02 pF).

.. list-table::
   :header-rows: 1

   * - cell
     - supply
     - area (um2)
     - input capacitance (fF)
     - delay, output rising (ps)
     - delay, output falling (ps)
     - leakage, mean of states (pW)
   * - ``gestep_inv_1``
     - 3.3 V
     - 7.26
     - 4.3
     - 159
     - 128
     - 0.42
   * - ``sg13g2_inv_1``
     - 1.2 V
     - 5.44
     - 2.9
     - 127
     - 118
     - 63.0
   * - ``gestep_nand2_1`` (A)
     - 3.3 V
     - 12.10
     - 6.2
     - 170
     - 106
     - 0.56
   * - ``sg13g2_nand2_1`` (A)
     - 1.2 V
     - 7.26
     - 2.9
     - 130
     - 166
     - 81.2

Our cells leak about 150 times less than the kit's at nearly three times the
supply. Their delays lie within about 30 % of the kit's either way (the NAND
falls faster, because its series nMOS are twice the inverter's width), and
they take 33 % (inverter) to 67 % (NAND) more area.
At the slow corner (ss, 3.0 V, 125 C) the leakage of ``gestep_inv_1`` rises to
20 and 82 pW in its two states.
