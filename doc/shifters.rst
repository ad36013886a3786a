Level shifters
==============

This page holds the requirements that the shifters and their testbenches
must meet, and the design of ``gestep_ls_xlatch_1`` and ``gestep_ls_wilson_1``,
which are drawn and characterised. ``gestep_lsdrv_4`` is not built yet, and
each of its items has a row on the pending list.

All three shifters take A from the 1.2 V domain (VDDL) and drive X in the
3.3 V domain (VDD), with X = A. Their ports are A, X, VDDL, VDD and VSS.

.. list-table::
   :header-rows: 1

   * - cell
     - topology
   * - ``gestep_ls_xlatch_1``
     - input inverter on VDDL, two hv pull-downs, cross-coupled hv PMOS pair,
       a leakage bias and a keeper on the output node, output inverter on VDD
       (the baseline)
   * - ``gestep_ls_wilson_1``
     - input inverter on VDDL, two hv pull-downs, Wilson current mirror with a
       feedback device ``MFB`` and a keeper, output inverter on VDD
   * - ``gestep_lsdrv_4``
     - the Wilson input stage, a two-inverter pre-driver, gating that keeps the
       output pull-up and pull-down off together, and a push-pull stage at four
       times the drive of ``gestep_inv_1``

Layout
------

The input inverter's PMOS sits in an NWell island at VDDL under the VDDL
Metal2 track, with its own N+ tie to VDDL and 1.80 um of PWell (NW.b1) to every
VDD NWell. The island splits the row's VDD well at the left end of every
shifter. Two shifters placed side by side in one row therefore bound a VDD
well between them that no tap of the row can reach, because taps stand only
at the row ends and every 14 um. Each shifter must carry its own N+ tie to VDD
inside its own VDD well, and the DRC and LVS cases must include two shifters
abutted in both rows of a flipped pair.

``gestep_ls_wilson_1`` is laid out by the placer's single model with five
Metal2 jumpers, because one Metal1 trunk for each net does not route it. The
cell is 50 sites wide (24.00 by 5.04 um, 121.0 um2), the width bound that its
hint file gives. Its island, the PWell around it, the NWell bridge that joins
the edge strip to the VDD well and the N+ tie to VDD are in the row template
(Level shifter supply), and the p row starts at 10.54 um. MFB and MNB stand
at the right end of the n row, so AN runs from the island across the cell. The kit's ``sg13g2_LevelUp``, with a
thin-oxide input stage, covers 95.2 um2 (4.75 by 20.04 um, the extent of its
shapes in the IO library).

Defined state with VDDL off
---------------------------

With VDD on and VDDL and A at 0 V, X must be below 0.3 V in DC at every corner
and temperature. Both pull-downs are then off, so the state of the output node
is set by leakage alone, or by a keeper if one is on.

* The Wilson keeper must not be able to hold X at 1 once VDDL falls. A keeper
  that holds the mirror node high while X = 1 gives the stage two DC states,
  and a plain ``.op`` or a transient that starts from X = 0 finds only the low
  one. The output must therefore be taken so that the keeper holds X = 0 (for
  example, X from the inverse of the mirror node, so leakage of the pull-up
  restores it), and the benches must start from X = 1 with VDDL falling, and
  run through VDD ramps with VDDL off. The same holds for ``gestep_lsdrv_4``,
  which has the same input stage.
* The leakage balance that holds X low must be sized at its worst corner. The
  VDDL-off ``.op`` runs at tt, ss, ff, sf and fs and at -40, 25 and 125 C, with
  gmin well below the device leakage, because at sf the nMOS leakage falls
  while the pMOS leakage rises. A transient alone cannot show a loss, since
  5 fF moved 1.5 V by 0.1 pA takes 75 ms.

Lowest VDDL
-----------

The pull-down's gate drive comes from VDDL and the keeper's from VDD, so the
hardest case for flipping is low VDDL, the highest allowed VDD, slow nMOS with
fast pMOS (sf) and cold. The lowest-VDDL benches run at sf and ss and at
-40 C with VDD at its highest allowed value, as well as at the two locked
corners, and the keeper and pull-downs are sized there. The same 0.9 V limit
holds.

Dead time of ``gestep_lsdrv_4``
-------------------------------

An output transistor is off once its \|Vgs\| has fallen below its own
threshold voltage at that corner, and on once \|Vgs\| has risen above it. The
dead time is measured between those crossings, not at 50 % of the gate
swings, on both edges, at the slowest and fastest input slews and the smallest
and largest loads. A 50 % measure can report 10 ps while both transistors
conduct for about 100 ps.

The Wilson shifter
------------------

``gestep_ls_wilson_1`` has twelve hv devices. The inner nets keep their
names in the schematic, so testbenches can probe them as ``v(xdut.MOUT)``.

.. list-table::
   :header-rows: 1

   * - devices
     - W/L (um)
     - job
   * - MNIN, MPIN
     - 0.74/0.45, 0.74/0.45
     - input inverter on VDDL, A to AN; MPIN sits in the VDDL well island
   * - MNB, MFB
     - 0.74/0.45, 0.74/0.50
     - in series from DIODE to VSS; MNB, driven by AN, starts the mirror when
       A falls, and MFB, the feedback device driven by X, stops it once X has
       fallen
   * - MPD
     - 0.30/0.60
     - diode of the mirror
   * - MPX
     - 0.30/0.50
     - pulls DIODE to VDD while X is low
   * - MPM
     - 1.48/0.60
     - mirror output, charges MOUT
   * - MNA
     - 2.96/0.60
     - pulls MOUT low when A is high
   * - MPK
     - 0.30/4.00
     - keeper, holds MOUT at VDD while X is low
   * - MNO, MPO
     - 0.74/0.60, 1.48/0.60
     - output inverter, MOUT to X

When A rises, MNA pulls MOUT down against the keeper and X rises, which turns
the keeper and MPX off and MFB on. MNB is already off by then, because AN fell
with A, so DIODE stays at VDD. When A falls, AN rises and MNB draws current
from DIODE through MFB. MPM, five times as wide as MPD, copies it and charges
MOUT, and X falls. MFB then cuts the current, MPX pulls DIODE back to VDD,
which turns MPM off, and the keeper takes MOUT the rest of the way to VDD. The
mirror carries current only during the falling edge.

The falling edge
~~~~~~~~~~~~~~~~

The fall starts once MNB has pulled DIODE from where it waited down to where
MPM conducts, so the delay depends on that starting level. Nothing pulls
DIODE down while A is high: MNB is off, and MFB, which turns on as X rises,
reaches only NS. Two small effects move it. X's rise couples through the gate
of MPX and lifts DIODE above VDD (3.44 V at ``typ_3p30V_25C`` on the
schematic), and over a long hold leakage settles it just below VDD (3.24 V
in DC), so a fall long after the rise is a little faster. MPX is kept small
for that reason. The characteriser takes the fall one window after the rise,
so the Liberty holds the slower case.

Two rows hold the fall against the Liberty's ``cell_fall`` at every grid point
of both 3.3 V corners, to 5 % or 2 ps: ``wilson_fall_settled`` starts it from
the DC state with A high, and ``wilson_fall_held`` after A was high for
100 ns and for 10 us. ``python -m gestep held ls_wilson_1`` measures both, as
the command of the bench ``ls_wilson_held``. The arcs check of ``signoff run``
takes the fall 10.7 ns after the rise, so together they sample the range from
the characteriser's window to DC.

``signoff run signoff/gestep.toml`` gives these largest errors against the
Liberty, each at a slew of 0.02 or 0.05 ns into 1 fF:

.. list-table::
   :header-rows: 1

   * - corner
     - from DC with A high (``wilson_fall_settled``)
     - after 100 ns or 10 us high (``wilson_fall_held``)
     - limit
   * - typ_3p30V_25C
     - -2.3 %
     - -0.4 %
     - 5 % or 2 ps
   * - slow_3p00V_125C
     - -2.2 %
     - -1.5 %
     - 5 % or 2 ps

Two cases stay on the pending list. After VDD comes up with A already high,
no rise has lifted DIODE, and the first fall comes up to 6.5 % early for
the first microseconds. The overshoot itself puts up to 0.26 V more than VDD
across MNB's drain and MPM's gate, and the process specification gives the hv
devices a VGS of 3.3 V at most.

What sets the fall now is the input stage. AN is routed from the island
across the cell to MNB, and the weak MPIN, driven from VDDL, charges its
wiring. On the Magic netlist at ``typ_3p30V_25C``, 1 fF, AN reaches half of
VDDL 440 ps after A; on the schematic it takes 195 ps.

A must switch within the Liberty's max_transition of 3 ns. On much slower
edges X crosses VDD/2 several times before it settles.

Static current and the lowest VDDL
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With A high, MNB leaks from DIODE, and MPM copies that leakage into MOUT,
which MNA holds low. That copy sets the static current at ff, 3.6 V and
125 C: 665 pA on the schematic. With mismatch the copy spreads: 30 samples
of ``signoff sim signoff/gestep.toml ls_wilson_static --schematic --corner
ff_3p60V_125C --samples 30`` give a median of 683 pA and a highest value of
1049 pA, and 2 samples exceed the 1000 pA limit. The locked row judges the
nominal value only, and the case is on the pending list. The devices on VDD
that leak in one state only (MPD, MPM and the output inverter) are 0.60 um
long for the same reason.

The keeper sets the lowest VDDL. MNA, with only VDDL on its gate, must pull
MOUT below the output inverter's trip point against the fully-on keeper. At
``ss_3p60V_m40C`` with VDDL at 0.84 V, MNA holds MOUT at 2.19 V and X stays
low. With the keeper 4 um long the lowest VDDL is 0.848 V and 0.830 V at ss
and sf, 3.6 V and -40 C on the schematic. A longer keeper restores MOUT more
slowly after a fall, and a rise soon after then comes early.

With VDDL off
~~~~~~~~~~~~~

With VDDL and A at 0 V, MNB and MNA are both off. In the state with X = 0,
MPX holds DIODE and the keeper holds MOUT at VDD, so the state is held by
on devices. In the state with X = 1, MFB is on, MNB's leakage pulls DIODE
down, and MPM copies it into MOUT against the leakage of MNA. The copy must
win, so that MOUT rises and X falls. The copy tracks the nMOS leakage that it
opposes, so the balance holds at the skewed corners, but MPX's own leakage
into DIODE works against it. MNA is 0.60 um long because at 0.45 um its
leakage wins even without mismatch: ``signoff sim signoff/gestep.toml
ls_wilson_off --schematic --corner ff_3p60V_125C`` with MNA at 0.45 um leaves
X at 3.54 V at 3.6 V and 125 C, and 157 of the row's 160 mismatch samples
high. At 0.60 um every sample of ``wilson_vddl_off_mismatch`` ends low. At
-40 C DIODE and NS carry only femtoamperes, so the VDDL-off bench gives them
starting values.

Once VDDL has fallen, leakage alone restores X = 0. That takes up to 1.26 s
at -40 C on the schematic and 1.88 s on the extracted netlist (sf, 3.0 V;
``restored_s`` of ``ls_wilson_powerdown`` in ``signoff run``), so X stays
high for that long after the core supply drops. The isolation cells of
the next release are meant to cover this, and the case is on the pending list
until then. During a VDD ramp of 1 us with VDDL off, X follows VDD for a
moment and peaks at 1.10 V on the schematic (``x_fast_peak_v`` of
``ls_wilson_powerup``) before it settles low, so a load that acts on X during
power-up must see VDD settled first.

Results on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These values come from ``signoff run signoff/gestep.toml``
(``build/signoff/gestep/spec/values.csv``) on the netlist that ``signoff
extract`` writes from the layout. The VDDL-off, power-down and power-up
figures are the highest X over -40, 25 and 125 C and VDD of 3.0, 3.3 and
3.6 V at each process.

.. list-table::
   :header-rows: 1

   * - corner
     - static current (pA)
     - lowest VDDL (V)
     - X, VDDL off (V)
     - X after power-down (V)
     - X after power-up (V)
   * - typ_3p30V_25C
     - 0.42
     - 0.731
     - 1.8e-7
     - 1.8e-7
     - 1.8e-7
   * - slow_3p00V_125C
     - 54
     - 0.695
     - 9.5e-8
     - 9.5e-8
     - 9.5e-8
   * - ff_3p60V_125C
     - 643
     - 0.620
     - 3.7e-7
     - 3.7e-7
     - 3.7e-7
   * - sf_3p60V_m40C
     - 0.18
     - 0.804
     - 2.7e-7
     - 2.7e-7
     - 2.7e-7
   * - ss_3p60V_m40C
     - 0.030
     - 0.821
     - 9.5e-8
     - 9.5e-8
     - 9.5e-8
   * - fs_3p30V_25C
     - 0.89
     - 0.700
     - 1.2e-7
     - 1.2e-7
     - 1.2e-7
   * - limit
     - 1000
     - 0.9
     - 0.3
     - 0.3
     - 0.3

On the schematic the static current at ff is 665 pA and the lowest VDDL
0.848 V at ss, 3.6 V, -40 C. The extracted netlist gives a lower VDDL at every
corner, by 0.007 to 0.027 V; we have not analysed why. Our row
``wilson_vddl_off_mismatch`` also holds X low in DC over 40 mismatch samples
at ff, 25 and 125 C and 3.0 and 3.3 V (at most 4.7e-7 V).

The lowest VDDL is the lowest at which X also crosses VDD/2 exactly once on
each edge. The stretch goal of 0.6 V is met at no corner. At -40 C the hv
input devices barely conduct below 0.8 V, so a lower figure needs another
input stage.

The edges, the energy, the static current in each state and the lowest VDDL
on both extractions (Magic and klayout-pex), beside the kit's
``sg13g2_LevelUp`` on the same testbenches, are in the shifter report, which
``make shifters`` rebuilds in CI. klayout-pex puts 26 to 34 % less wiring on
each signal net (design review K4). Every figure of the two extractions agrees
within 15 % but the fall into 5 fF, which klayout-pex gives 15 % shorter at
both corners, because the fall is set by the charging of AN's wiring. The
stage estimates on the schematic are in the sizing report.

The cross-coupled shifter
-------------------------

``gestep_ls_xlatch_1`` is the conventional half latch that the Wilson shifter
is judged against, with two additions that give it one DC state with VDDL
off. It has eleven hv devices.

.. list-table::
   :header-rows: 1

   * - devices
     - W/L (um)
     - job
   * - MNIN, MPIN
     - 0.74/0.45, 0.74/0.45
     - input inverter on VDDL, A to AN; MPIN sits in the VDDL well island
   * - MNA, MNB
     - 2.22/0.60, 1.48/0.60
     - pull MOUT low when A is high and MOUTB low when A is low
   * - MPA, MPB
     - 0.30/3.50, 0.30/3.50
     - cross-coupled pair, MOUT and MOUTB
   * - MPT, MPL
     - 0.30/0.45, 2.96/0.45
     - leakage bias: MPT holds GH at VDD, so MPL is always off and leaks into
       MOUT
   * - MPK
     - 0.30/6.00
     - keeper, takes MOUT to VDD while X is low
   * - MNO, MPO
     - 0.74/0.60, 1.48/0.60
     - output inverter, MOUT to X

When A rises, MNA pulls MOUT down against MPA and the keeper, MPB then
lifts MOUTB, which turns MPA off, and X rises. When A falls, MNB pulls MOUTB
down against MPB, MPA lifts MOUT, and X falls. Each pull-down must overpower a
fully-on pMOS with only VDDL on its gate, so the pair is narrow and long.
The falling edge is slow for the same reason, because MPA alone charges MOUT:
on the schematic at ``typ_3p30V_25C`` it takes 4.7 ns against 0.64 ns for the
rise (``ls_xlatch_edges``).

The cell is 60 sites wide (28.80 by 5.04 um, 145.2 um2), with the same
island, bridge and VDD tie at its left end as the Wilson. The placer's loop
finds no routable placement of it (all 40 placements at 59 sites are dead),
so its hint file sends it to the single model, which places it with four
Metal2 jumpers, and the cell counts as not closed. Its long devices (MPA, MPB
and the keeper, 13 um of gate together) set most of the width.

With VDDL off
~~~~~~~~~~~~~

With VDDL and A at 0 V both pull-downs are off, and a plain latch keeps
whichever state it holds, as the kit's ``sg13g2_LevelUp`` does. We asked
whether the row ``xlatch_vddl_off`` can be met within the static-current row
and found that it can, so the cell meets it. The study ran ``signoff sim
signoff/gestep.toml ls_xlatch_off --schematic --at temp=-40,25,125 --at
vdd=3.0,3.3,3.6`` (which also runs the mismatch row), and the static,
lowest-VDDL and edge benches, on three versions of the netlist. Each version
is the final one with devices taken out. The plain latch's deck has no
``.nodeset`` on GH, which it lacks.

.. list-table::
   :header-rows: 1

   * - version
     - X from X = 1, VDDL off
     - static current, ff, 3.6 V, 125 C (pA)
     - lowest VDDL, ss, 3.6 V, -40 C (V)
     - fall, rise at typ (ps)
   * - plain latch (no MPT, MPL, MPK)
     - X = VDD at 39 of 54 process, temperature and VDD points
     - 287
     - 0.865
     - 4176, 431
   * - with the leakage bias (no MPK)
     - X below 0.05 V, but at -40 C and at fs, 25 C, 3.6 V MOUT stops
       part-way, with up to 13 uA through the output inverter (56 uA in one
       mismatch sample); one of 360 mismatch samples at 0.347 V
     - 582
     - 0.865
     - 4414, 464
   * - with the leakage bias and the keeper (the cell)
     - X below 1 mV at every point and in all 360 mismatch samples; the
       current is the leakage alone, at most 217 pA
     - 591
     - 0.874
     - 4691, 644

MPL leaks more into MOUT than MNA leaks out of it at every corner. Its margin
is narrowest with fast nMOS and slow pMOS, where a 0.45 um pMOS leaks about
1.3 times as much per micron as a 0.60 um nMOS at 25 C, so MPL is 2.96 um
against MNA's 2.22 um. MOUT then rises until X falls, and the keeper takes it
to VDD. Without the keeper the rise stops short when it is cold: the leakage
of the devices on MOUT then grows with the voltage across them, and the two
sides balance near 2.4 V, which leaves both transistors of the output
inverter on. The leakage bias costs static current only while A is high,
when MPL leaks into the conducting MNA, and that sets the 591 pA at ff.

GH is held only by MPT. When MOUT falls, it pulls GH down by about 0.5 V
through the gate-drain overlap of MPL, which then leaks more until MPT has
restored GH. Our row ``xlatch_settle`` (bench ``ls_xlatch_settle``) reads the
current from VDD 1 us, 100 us and 1 ms after A rises. On the schematic it is
at most 1,285 pA after 1 us (slow corner) and at most 492 pA after 100 us and
after 1 ms (ff, 3.6 V, 125 C, where that is the static current). When cold GH
recovers more slowly: at ss, 3.6 V, -40 C the current 1 ms after the edge is
1.1 pA, about 50 times its ``.op`` value, though far below the limit.

At -40 C GH and MOUTB carry only femtoamperes, and ngspice's ``.op`` fails
to converge from the default start, so the VDDL-off bench sets a
``.nodeset`` on every inner net and allows 1,000 iterations.

The VDDL-off rows hold at every process, at -40, 25 and 125 C and at VDD of
3.0, 3.3 and 3.6 V, from both output states, and ``xlatch_vddl_off_mismatch``
holds them over 40 mismatch samples at fs, 25 and 125 C, 3.0 and 3.6 V. The
power-down and power-up rows start from X = 1 with VDDL falling and ramp VDD
with VDDL off, as for the Wilson, and hold at the same points. As in the
Wilson, leakage alone restores X = 0 after VDDL falls, which takes from
68 us at 125 C to 2.85 s at -40 C (``restored_s`` of ``ls_xlatch_powerdown``
on the schematic), and the case is on the pending list. During a VDD ramp of
1 us with VDDL off, X peaks at 0.39 V before it settles low.

Results of the cross-coupled shifter on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These values come from ``signoff run signoff/gestep.toml --only spec``
(``build/signoff/gestep/spec/values.csv``) on the netlist that ``signoff
extract`` writes from the layout. The VDDL-off, power-down and power-up
figures are the highest X over -40, 25 and 125 C and VDD of 3.0, 3.3 and
3.6 V at each process, and ``xlatch_settle`` is the VDD current 1 ms after A
rises.

.. list-table::
   :header-rows: 1

   * - corner
     - static current (pA)
     - current 1 ms after A rises (pA)
     - lowest VDDL (V)
     - X, VDDL off (V)
     - X after power-down (V)
     - X after power-up (V)
   * - typ_3p30V_25C
     - 0.47
     - 1.27
     - 0.786
     - 1.8e-7
     - 1.8e-7
     - 1.8e-7
   * - slow_3p00V_125C
     - 78
     - 67
     - 0.757
     - 9.5e-8
     - 9.5e-8
     - 9.5e-8
   * - ff_3p60V_125C
     - 607
     - 507
     - 0.664
     - 3.7e-7
     - 3.7e-7
     - 3.7e-7
   * - sf_3p60V_m40C
     - 0.40
     - 0.93
     - 0.839
     - 2.7e-7
     - 2.7e-7
     - 2.7e-7
   * - ss_3p60V_m40C
     - 0.026
     - 1.37
     - 0.874
     - 9.5e-8
     - 9.5e-8
     - 9.5e-8
   * - fs_3p30V_25C
     - 0.23
     - 1.36
     - 0.755
     - 1.2e-7
     - 1.2e-7
     - 1.2e-7
   * - limit
     - 1000
     - 1000
     - 0.9
     - 0.3
     - 0.3
     - 0.3

Over 40 mismatch samples at fs, 25 and 125 C, 3.0 and 3.6 V, X stays below
1.4e-7 V with VDDL off (``xlatch_vddl_off_mismatch``). The lowest VDDL sits
0.026 V under its limit at ss, 3.6 V, -40 C, where the hv pull-downs barely
conduct and each must still overpower a fully-on pMOS.

The three shifters side by side
-------------------------------

The shifter report (``make shifters``) sets both of our shifters, on both
extractions, beside the kit's ``sg13g2_LevelUp`` on the same benches. At
``typ_3p30V_25C`` into 5 fF on the Magic netlist:

.. list-table::
   :header-rows: 1

   * - figure
     - ``gestep_ls_wilson_1``
     - ``gestep_ls_xlatch_1``
     - ``sg13g2_LevelUp``
   * - rise delay, fall delay (ps)
     - 458, 1428
     - 701, 5150
     - 531, 615
   * - internal energy per toggle (fJ)
     - 211
     - 476
     - 357
   * - static current, A = 0 and A = 1, VDD plus VDDL (pA)
     - 0.23, 0.42
     - 0.22, 0.47
     - 171, 155
   * - lowest VDDL (V)
     - 0.731
     - 0.786
     - 0.887
   * - X with VDDL off, from X = 1 (V)
     - below 1e-6
     - below 1e-6
     - 3.28
   * - area (um2)
     - 121.0
     - 145.2
     - 95.2

The cross-coupled baseline with hv input devices is the slowest of the
three on its falling edge, because each pull-down, driven from VDDL only,
must overpower a fully-on pMOS, so the pair is weak and MPA alone charges
MOUT. The Wilson's mirror carries its current only during the edge. The
kit's cell has a thin-oxide input stage, which is fast but draws about
0.15 nA from VDDL in each state (part of it gate tunnelling) and keeps X
high with VDDL off. Both of ours hold X low with VDDL off and stay below
1 pA at typ.
