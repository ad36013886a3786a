Design review
=============

The plan was checked once before any design work, and every finding changed the
plan (Design review of the architecture). The table below holds one row for each
finding, with the fix and the test or sign-off run that covers it now. A row
that depends on a part not built yet says so, and that part has its row on the
pending list ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - NWell stopped at the top edge of the cell while p Activ reached
       y = 4.64 um, so P+ Activ had only 0.40 um of NWell around it
       (NW.c1 = 0.62 um). A cell placed alone in a row failed DRC.
     - high
     - NWell runs to y = 5.26 um, 0.22 um past the outline, and merges with
       the flipped row above.
     - ``tests/test_template.py`` and the sign-off DRC of ``gestep_inv_1``,
       ``gestep_tie``, ``gestep_tap`` and ``gestep_fill_1``.
   * - 2
     - With n Activ up to 1.90 um and p Activ from 3.14 um, a gate contact on
       track 5 or 7 came within 0.12 um of Activ (Cnt.e = 0.14 um). Only
       track 6 could carry gate contacts, so n and p gates on different nets
       could not share a column.
     - medium
     - n Activ ends at 1.88 um and p Activ starts at 3.16 um. Gate contacts
       go on track 5 (n), 7 (p) or 6 (shared).
     - ``tests/test_template.py``, and the sign-off DRC of
       ``gestep_ls_wilson_1``, whose n gates take contacts on track 5 and p
       gates on track 7, and of ``gestep_ls_xlatch_1``. The DRC of
       ``gestep_dfrbp_1`` and ``gestep_lsdrv_4`` follows when they are drawn
       (``plan:review:2``).
   * - 3
     - The LEF writer took pins from Metal1 only, so VDDL on Metal2 had no
       PIN and the Liberty ``pg_pin`` had no LEF pin to match.
     - high
     - Pins come from labelled Metal1 and Metal2, and VDDL is a USE POWER pin
       on Metal2. A port of the CDL without a PIN is an error.
     - ``tests/test_lef.py`` and the sign-off LEF check of
       ``gestep_ls_wilson_1``, whose VDDL pin is a Metal2 strip on
       x = 0.72 um over the cell's height.
   * - 4
     - The PMOS of the shifter's input inverter, which runs from VDDL, sat in
       the VDD well. The 2.1 V of back bias made the input stage 144 ns slow
       at tt.
     - high
     - Every shifter has its own NWell island at VDDL with its own tie and
       1.80 um of PWell to the VDD well (NW.b1). The placer puts each p device
       in the well of its body net.
     - The sign-off DRC, abutment and LVS of ``gestep_ls_wilson_1``, whose
       input PMOS sits in the island with its body on VDDL, and the Liberty
       and arc checks at the slow corner on its extracted netlist.
       ``tests/test_place.py`` checks the island's distances from the rule
       table.
   * - 5
     - ``tapcell -distance 28`` staggers the taps, so interior rows had a tap
       only every 55.68 um and N+ diffusion lay about 26 um from a tie
       (LU.b = 20 um).
     - high
     - ``tapcell -distance 14``, with the tap as endcap at both row ends and
       its ties at least 0.62 um inside its outline.
     - ``tests/test_template.py`` checks the tie insets. ``block/flow.tcl``
       runs ``tapcell -distance 14`` with ``gestep_tap`` as end cap, and the
       routed block passes the kit's DRC, latch-up rules included, in
       ``signoff run`` (routed).
   * - 6
     - Leakage read from the end of a transient rang by nanoamperes, and a
       1 pA floor in the check passed a zeroed, doubled or swapped entry
       because hv cells leak 0.04 to 0.4 pA at tt.
     - high
     - Leakage and static current are taken from ``.op``, current transients
       use ``method=gear``, and the check compares at 5 % with a 1 fA floor.
       The floor is now 0.1 fA per supply, because real states of 0.46 fA at
       ``slow_standby`` are resolved, and a state below it is written as that
       bound (Characterisation, Leakage).
     - The characteriser takes leakage from ``.op`` and its current
       transients use ``method=gear`` (Characterisation). ``python -m gestep
       leakcheck`` and ``tests/test_leakcheck.py`` (doubled, zeroed, swapped,
       missing and unparsed entries), and the sign-off arcs leakage items.
   * - 7
     - A budget of 45 min on 8 cores did not keep a 2-core machine within
       60 min, because characterisation alone took about 80 CPU-minutes.
     - high
     - The budget is kept in CPU time (10 min serial, 90 CPU-minutes
       parallel), and ``.ci/run`` prints wall and CPU time for every stage.
     - The stage times printed by ``.ci/run``. Characterisation of the seven
       cells at both 3.3 V corners took 19.3 CPU-minutes with the closer index
       of I1.
   * - 8
     - The standby rule always returned the bottom of its sweep, because hv
       logic keeps 32 % noise margin at 0.5 V. The sf and fs corners were
       left out, and at 0.6 V a flip-flop's CLK to Q is over 100 ns.
     - medium
     - The sweep starts at 0.2 V over five corners and three temperatures,
       ``gestep_dfrbp_1`` must reach CLK to Q within 1 us, and the study
       fails when its result lies on a sweep bound.
     - ``python -m gestep standby`` and ``tests/test_standby.py`` (a pass at
       the bottom of the sweep and a search that reaches 3.3 V both fail).
       The study names the criterion just below each lowest supply (the
       delay set V_sb = 0.85 V). The flip-flop's CLK to Q joins the rule
       with ``gestep_dfrbp_1``.
   * - 9
     - With A = 0 and VDDL off, both pull-downs of a Wilson stage are off and
       only leakage holds the output node. X rose to 1 after 79 us at ff
       125 C with 58 uA of through-current.
     - high
     - The pull-down leakage of the output node must win at every corner.
       Benches run ``.op`` and a transient of milliseconds at ff 125 C and
       ss -40 C, and locked rows hold X below 0.3 V with VDDL off.
     - For ``gestep_ls_wilson_1`` on its schematic: ``benches/ls_wilson_off.sp``
       (``.op`` from both output states, gmin 1e-20) under the locked row
       ``wilson_vddl_off`` and our row ``wilson_vddl_off_all`` at tt, ss, ff,
       sf and fs and -40, 25 and 125 C, and the 10 s transients
       ``benches/ls_wilson_powerdown.sp`` and ``benches/ls_wilson_powerup.sp``.
       The pull-up of MOUT is the mirror's copy of MNB's leakage plus the
       keeper's, so it tracks the nMOS that it opposes. For
       ``gestep_ls_xlatch_1`` on its extracted netlist: ``benches/ls_xlatch_off.sp``
       under the locked row ``xlatch_vddl_off``, our rows
       ``xlatch_vddl_off_all`` and ``xlatch_vddl_off_mismatch`` and the 10 s
       transients of ``xlatch_powerdown`` and ``xlatch_powerup``. A leakage
       bias (MPT, MPL) and a keeper give the latch one DC state with VDDL off
       (Level shifters, With VDDL off). ``gestep_lsdrv_4`` stays on the
       pending list.
   * - 10
     - Dropping Cnt.f on one contact column of ``gestep_inv_1`` shortened the
       Activ run without saving a site. The legal layout stayed optimal, so
       the planted fault would not be caught.
     - medium
     - A left-packing tie-break (the sum of column x positions) makes every
       spacing rule tight.
     - The placer fault ``dropped_poly_to_contact`` in ``signoff/gestep.toml``
       (caught by the sign-off DRC as Cnt.f on ``gestep_inv_1`` until the
       HvStack check came in with N6, which now refuses the contacts before
       a GDS is written) and
       ``tests/test_place.py::test_dropped_contact_rule_pulls_column_onto_gate``,
       which shows the patched model putting the column 0 um from the gate.
   * - 11
     - The z3 check tested feasibility only. Moving a jog of Y in
       ``gestep_nand2_1`` to a free track is legal at equal cost, so it
       passed, and the fault's patch to the result writer never ran.
     - medium
     - A tie-break on the sum of track indices makes the optimum unique.
       ``--check`` also proves that no solution scores lower, and the fault's
       build reruns the placer.
     - The fault ``z3_disagreement`` in ``signoff/gestep.toml``, and
       ``tests/test_solve.py``, whose legal-but-worse case (another track for
       Y of ``gestep_nand2_1``) is caught only by the optimality step.
   * - 12
     - At ss 125 C a minimum keeper carries 39 uA against 22 uA for a
       1/0.45 um pull-down at VDDL = 1.08 V, so the keeper fight can set the
       lowest VDDL of the Wilson shifter.
     - medium
     - The keeper is sized to lose at the lowest VDDL claimed, at every
       corner.
     - ``benches/ls_wilson_minvddl.sp`` under the locked row
       ``wilson_min_vddl`` at every corner, including sf and ss at 3.6 V and
       -40 C. The keeper is 0.30/6.00 um and MNA 2.96/0.60 um, and the
       schematic flips cleanly down to 0.86 V at ss, 3.6 V, -40 C.

Cases from a second review of the plan
--------------------------------------

A second review found five cases by reading the plan and the specification.
All five concern the level shifters, and nothing was simulated for the review
itself. Each case held for the plan as written. Its rule is in the shifter
requirements (Level shifters). The rows below name the benches that now cover
``gestep_ls_wilson_1`` on its schematic. What is still open has its row on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The Wilson keeper can hold X high after VDDL and A fall to 0 V, since
       only picoamperes of pull-down leakage oppose it. A ``.op`` or a
       transient from X = 0 finds the low state, so the row passes.
     - high
     - Take X so that the keeper holds X = 0, and bench all three shifters
       from X = 1 with VDDL falling and through VDD ramps.
     - For ``gestep_ls_wilson_1``: X is the inverse of the mirror output MOUT,
       and the keeper holds MOUT high, so X = 0. Our rows ``wilson_powerdown``
       and ``wilson_powerup``. For ``gestep_ls_xlatch_1`` the rows
       ``xlatch_powerdown`` and ``xlatch_powerup``, where the leakage of MPL
       lifts MOUT and the keeper finishes the flip. ``gestep_lsdrv_4`` is
       still listed (``plan:case:wilson_keeper_vddl_off``).
   * - R2
     - The lowest-VDDL rows run only where the keeper is weakened (ss, 3.0 V,
       125 C), never at sf, -40 C and full VDD, where it is strongest and the
       pull-down weakest.
     - high
     - Run the lowest-VDDL benches at sf and ss, -40 C, highest VDD, and size
       there.
     - The corners ``sf_3p60V_m40C`` and ``ss_3p60V_m40C`` of
       ``signoff/gestep.toml``, at which every locked lowest-VDDL row holds.
       The worst schematic value of ``gestep_ls_wilson_1`` is at ss there.
   * - R3
     - The VDDL-off leakage balance is checked only where n and p move
       together. At sf the ratio moves about eightfold against the pull-down.
     - high
     - Run the VDDL-off ``.op`` at five processes and three temperatures
       with gmin below the device leakage, and size at the worst.
     - For ``gestep_ls_wilson_1``: our row ``wilson_vddl_off_all``. For
       ``gestep_ls_xlatch_1``: ``xlatch_vddl_off_all``, and the mismatch row
       at fs, where MPL's margin over MNA is narrowest. ``gestep_lsdrv_4`` is
       still listed (``plan:case:vddl_off_skew``).
   * - R4
     - Two shifters side by side bound a VDD well between the first one's
       island and the second one's, which no tap reaches, so its PMOS bodies
       float.
     - high
     - An N+ tie to VDD inside every shifter's own VDD well, and a DRC and
       LVS case of two abutted shifters in a flipped pair.
     - The tie is in ``gestep_ls_wilson_1`` (its DRC, abutment and LVS
       pass). The routed block holds two abutted shifters in each row of a
       flipped pair and passes DRC and LVS in ``signoff run`` (routed).
   * - R5
     - The dead-time row measures at 50 % of the gate swings, which can read
       10 ps while both output devices conduct for about 100 ps.
     - high
     - Define off and on by each device's \|Vgs\| crossing its threshold at
       that corner, and measure both edges at the extreme slews and loads.
     - Not built yet (``plan:case:dead_time_definition``).

Findings while building the first cells
---------------------------------------

Two faults of the first drafts were found by ``signoff run`` and fixed in the
generators. Neither eased a rule.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The tap had no pSD in its upper half, so the P+ Activ of a logic cell
       beside it, 0.105 um from the shared edge, had only 0.105 um of pSD
       around it (pSD.c = 0.18 um). The abutment and DRC checks flagged it
       with the tap on either side of ``gestep_inv_1``.
     - high
     - The tap carries a pSD strip 0.31 um wide (pSD.a) along its left and
       right edges, 0.31 um clear of its N+ tie (pSD.d1).
     - Sign-off drc and abutment, and the two tap pSD checks of
       ``tests/test_template.py``.
   * - B2
     - A Via1 landing pad (0.21 um high) on a 0.16 um trunk left a step of
       0.025 um, which formed a Metal1 notch of 0.14 um with a contact strip
       of the same net (M1.b = 0.18 um) in ``gestep_tie``.
     - medium
     - Every port trunk takes the landing's height along its whole length.
     - Sign-off drc of ``gestep_tie``.

Fresh review of the first cells
-------------------------------

One reviewer who had seen only the plan, its review and the foundation issue
read the whole change and ran the placer, the kit's DRC and LVS on blocks of
our cells, and OpenROAD on our LEF. Blocks with flipped rows, taps as endcaps,
taps side by side and fill were clean in the kit's DRC (density aside), eight
cells matched in the kit's LVS, and OpenROAD routed every pin. The findings and
what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case
     - severity
     - fix or reason
     - covered by
   * - F1
     - ``place nand2_1`` crashed in the result decoder on the uncontacted
       middle node of the series stack, and ``place --all`` stopped at the
       first crash without a closure table.
     - high
     - The decoder skips uncontacted columns, and ``--all`` turns any
       exception into a row that is not closed, with its text.
     - ``gestep_nand2_1`` in the library; the series stacks of
       ``tests/cases/place/closure``.
   * - F2
     - Folded devices do not route: ``inv_4`` and a NOR with folded series
       pMOS are infeasible, because each net has one trunk on tracks 5 to 7.
     - medium
     - Not fixed in this issue. The infeasible result now names the missing
       routing resources.
     - Listed misses in ``tests/cases/place/closure/misses.txt``;
       ``plan:placer:folded``.
   * - F3
     - The kit's flip-flop topology on hv devices gives a model of 22,136
       variables, and CP-SAT found no layout within 200,000 conflicts.
     - medium
     - Not fixed in this issue. The closure table now prints the model size.
     - ``plan:placer:model_size``.
   * - F4
     - ``gestep_tie`` had two optimal layouts (both devices flipped, the pins
       on swapped Metal2 tracks), and the z3 check confirmed either.
     - medium
     - A last tie-break on flips and on Metal2 tracks in port order, fingers
       of one device kept in order, and a third step in the z3 check that
       proves no other layout reaches the same score.
     - ``tests/test_solve.py``; ``python -m gestep solve --all --check``.
   * - F5
     - The tap distance, the VDDL island bound, TGO.f and NW.a were named in
       the template document but never derived or checked.
     - medium
     - Derived and checked in the template, each with a move past its limit.
     - ``tests/test_template.py``.
   * - F6
     - ``ng = 2``, ``m = 1.5`` and unknown parameters were accepted silently.
     - low
     - Each is refused with an error that names it.
     - ``tests/test_place.py``.
   * - F7
     - The LEF has no antenna data.
     - low
     - Not fixed in this issue.
     - ``plan:views:lef_antenna``.
   * - F8
     - The cross-coupled tie came up only through leakage. With 20 fF from
       HI to VSS and from LO to VDD and a 1 ms VDD ramp, it still gave
       HI = 0.08 V and LO = 2.92 V after 2 ms at ss, 3.0 V, -40 C (simulated
       here with the kit's models).
     - medium
     - A diode-connected pMOS holds the gate of the LO pull-down, and LO
       drives the HI pull-up, so no output feeds a gate back.
     - The rows ``tie_powerup_hi`` and ``tie_powerup_lo`` of
       ``signoff/gestep.toml`` at both corners and at -40 and 125 C.
   * - F9
     - The rule table reads only the default value table, while the kit's
       DRC also reads a second table.
     - low
     - No change. The deck merges the two with the default table's value
       taking precedence for every rule that both name, so the default table
       is the value the deck uses.
     - Reading of the kit's DRC deck (its rule-value loader).
   * - F10
     - The grid and a layer number were written as literals in the closure
       table and in tests, and M1.c was assumed.
     - low
     - Both read from the template and rule table, and M1.c is in the table.
     - ``tests/test_rules.py``.
   * - F11
     - The test of a wrong library name for the PCell loader could not fail.
     - low
     - The loader exits 1 with a message, and the test asserts both.
     - ``tests/test_pcells.py``.
   * - F12
     - A block of only our cells has 32 % Activ and 27 % Metal1 density,
       below the kit's 35 %.
     - low
     - The block is a later issue, and it needs the kit's filler generation.
     - ``plan:block:density``.

Fresh review of the Wilson schematic
------------------------------------

One reviewer who had seen only the shifter requirements, the locked limits
and the change read the first schematic of ``gestep_ls_wilson_1`` and its
testbenches and ran simulations of their own. The table holds their eight
findings with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - With VDDL and A at 0 V, MNA (2.96/0.45 um) leaked enough to win over
       the mirror's copy of MNB's leakage in 8 of 120 mismatch samples at ff
       (3.0 and 3.3 V, 25 and 125 C), and X stayed high with about 1 uA of
       through-current.
     - high
     - MNA is 0.60 um long and the keeper 6.00 um, so MNA leaks less and
       still wins at the lowest VDDL. The lowest VDDL rose from 0.79 to
       0.82 V at ss, 3.6 V, -40 C, by the first testbench (see W5).
     - Our row ``wilson_vddl_off_mismatch`` (40 samples at ff, 25 and
       125 C, 3.0 and 3.3 V); all 160 end low.
   * - W2
     - The VDDL-off rows never ran at VDD = 3.0 V, where the leakage balance
       is narrowest.
     - medium
     - The rows ``wilson_vddl_off_all``, ``wilson_powerdown`` and
       ``wilson_powerup`` run at 3.0, 3.3 and 3.6 V at every corner.
     - Those rows.
   * - W3
     - The static current at ff, 3.6 V, 125 C has 11 % margin, and 14 of 30
       mismatch samples exceed 1000 pA.
     - medium
     - Not fixed. The subthreshold mirror's copy of MNB's leakage spreads
       widely, and cutting it costs the VDDL-off margin of W1.
     - ``plan:case:wilson_static_mismatch``; the locked row holds the
       nominal 893 pA.
   * - W4
     - After VDDL drops, X stays high for up to 1.25 s at -40 C, while the
       document said 1 s.
     - low
     - The document gives the measured figure. Isolation cells must hold X
       meanwhile.
     - ``plan:case:wilson_restore_time``.
   * - W5
     - At its reported lowest VDDL the output crosses VDD/2 four times
       (rises, dips, rises), and the lowest-VDDL testbench accepts that.
     - medium
     - The testbench counts the crossings and requires one on each edge.
       The band was about 40 mV wide, not the 5 mV first estimated, so the
       lowest VDDL at ss, 3.6 V, -40 C is 0.86 V instead of 0.82 V.
     - ``benches/ls_wilson_minvddl.sp`` and its stub case
       ``minvddl_glitch`` in ``tests/test_benches.py``.
   * - W6
     - ``gestep sizing`` reads corners from the locked limits only, so it
       cannot run at our own corners, and it flags only stages outside a
       factor of 3.
     - low
     - The corner reader follows ``include``, so ``gestep sizing`` reads
       every corner of ``signoff/gestep.toml``, and the report lists every
       stage outside a factor of 2.
     - ``tests/test_char.py`` (corner tables) and ``doc/reports/sizing.rst``.
   * - W7
     - The fault ``dropped_poly_to_contact`` is parked on the pending list,
       because the undrawn cell puts the DRC check in error.
     - low
     - Fixed with the layout: the DRC check no longer errs, and the fault is
       caught by the sign-off DRC again.
     - The fault ``dropped_poly_to_contact`` in ``signoff run``.
   * - W8
     - The kit comparison left out the load of pin A (about 12 fF of hv
       gate, from a hand estimate).
     - low
     - The shifter report gives pin A's capacitance from the typical
       Liberty (11.4 fF, close to the hand estimate) and the energy that the
       VDDL driver spends on it.
     - ``doc/reports/shifters.rst``, from ``python -m gestep shifters``.

Findings while drawing the Wilson shifter
-----------------------------------------

``signoff run`` and our own runs found these while ``gestep_ls_wilson_1`` was
laid out. Each was fixed in the generator or the testbench. No rule was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The island's pSD ended 0.40 um above the island device (pSD.i1), and
       the row's pSD began 0.24 um higher, so the two broke pSD.b (0.31 um).
     - medium
     - The island's pSD runs up into the row's own.
     - The sign-off DRC of ``gestep_ls_wilson_1``.
   * - D2
     - The opening in the pSD around the N+ tie to VDD ran up to the top edge,
       and a flipped tap above left pSD gaps under 0.31 um there (pSD.b in the
       abutment check).
     - medium
     - The opening stops 0.03 um above the tie (pSD.d1), so pSD closes over
       it.
     - The sign-off abutment check; the template's check of pSD.a above and
       below the tie.
   * - D3
     - The NWell strip at the left edge, which keeps a neighbour's p Activ
       enclosed, was a well of its own with no tie. Next to another cell's VDD
       well 1.68 um away the kit's deck saw two nets and flagged NW.b1.
     - high
     - An NWell bridge 1.80 um above the island joins the strip to the
       shifter's VDD well, at no cost in width.
     - The sign-off abutment check; ``tests/test_place.py`` (island geometry).
   * - D4
     - A Metal2 jumper ended 0.005 um past its Via1 (Mn.c), but the kit's
       deck also checks an endcap of 0.05 um (M2.c1), which its value table
       lacks.
     - medium
     - The rule table reads M2.c1 from the message in the kit's full deck, and
       the generator fails if that message is missing or gives two values.
     - ``tests/test_rules.py``; the sign-off DRC.
   * - D5
     - The static-current testbench set ``.nodeset`` on the internal net MOUT.
       In a layout that does not match, that net loses its name, ngspice
       stopped, and the fault ``wilson_mfb_static`` gave an error instead of a
       failing row.
     - medium
     - The testbench names only ports; the same states come out (877 pA at ff
       before and after).
     - The fault ``wilson_mfb_static``. ``benches/ls_wilson_off.sp`` still
       names MOUT, so a mismatched layout makes it stop rather than fail.
   * - D6
     - The z3 check substituted every variable of the model into each
       constraint, which for the shifter's 11,411 constraints ran for over
       ten minutes.
     - low
     - Each constraint gets only its own variables; the shifter's check takes
       seconds.
     - ``tests/test_solve.py`` (the shifter's committed solution).

Fresh review of the placer change
---------------------------------

One reviewer who had seen only the requirements of the shifter layout and
the change to the placer, the PCells and the template read the diff, placed
the library and the closure cases, built rows of the shifter beside other
cells and ran the kit's DRC on them, and solved the model with random
objectives. The table holds the twelve findings with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A solution that claimed only feasibility was checked by z3 for its
       constraints and score, but never for a lower score, so a poor layout
       counted as closed.
     - high
     - z3 asks for a lower score on every solution and fails when it finds
       one or cannot decide. Only "confirms" counts as closed. A cell with
       its layout and a ``plan:place:CELL`` row is a listed miss of ``make
       place``.
     - ``tests/test_solve.py`` (a feasible claim with a lower score, an
       undecided check), ``tests/test_place.py`` (listed and unlisted miss);
       ``plan:place:gestep_ls_wilson_1``.
   * - P2
     - A piece of a net was excused from M1.b against both trunks of its net,
       though it hangs on one; a pad came 0.05 um from the other trunk in
       ``buf_2`` with Metal2 (the kit flagged M1.b).
     - high
     - Each piece has a variable for each trunk it may hang on, and the
       excuse holds only there; two pieces may meet only on one trunk.
     - ``tests/test_place.py`` (a Metal1 spacing check of ``buf_2`` layouts
       under random objectives; seed 25 failed before the fix).
   * - P3
     - The rule that the second trunk starts right of the first forbids two
       trunks that start at one x, which cost ``nor2fold_1`` one unit of wire.
     - medium
     - Not fixed.
     - ``plan:placer:trunk_order``.
   * - P4
     - A trunk with no piece on it was drawn (a 0.16 um square, or a second
       trunk holding only its Via1, below M1.d).
     - medium
     - A trunk is used only if a piece hangs on it, and every second trunk
       takes the M1.d length.
     - The same Metal1 spacing test and the sign-off DRC.
   * - P5
     - The island check let an island come within NW.b of the island of a
       shifter mirrored below it about VSS.
     - medium
     - The rule table holds NW.b, and the placer checks it. The shifter's
       island keeps 1.04 um to its mirror, below NW.b1, so two shifters on
       different VDDL domains must not be stacked mirrored about one VSS rail.
     - ``tests/test_place.py`` (island geometry).
   * - P6
     - ``decode`` failed when a column of a net with one trunk had its free
       trunk choice at 1.
     - medium
     - The choice is held at 0 unless the column carries a net with two
       trunks, and ``decode`` reads it only then.
     - The spacing test decodes random layouts.
   * - P7
     - The z3 check of the shifter ran for about 700 CPU-s.
     - low
     - Found and fixed before the review ended (D6).
     - ``tests/test_solve.py``.
   * - P8
     - Two shifters side by side put N+ Activ more than 20 um from a
       substrate tie (LU.b), since the cell had no P+ tie.
     - medium
     - A P+ tie to VSS in the PWell left of the island, under the VDDL wire.
     - The sign-off DRC and abutment of ``gestep_ls_wilson_1``; two
       shifters in the routed block come with it.
   * - P9
     - The width cap of 53 sites equals the shifter's width, so a change that
       cost one site would make it infeasible rather than wider.
     - low
     - Not fixed.
     - ``plan:place:gestep_ls_wilson_1``.
   * - P10
     - The proof that Metal2 saves no site in a Metal1 cell has no z3 check.
     - low
     - Not fixed.
     - ``plan:placer:metal1_proof``.
   * - P11
     - ``inv_4`` had a second optimum (two flipped fingers).
     - low
     - With the fixes of P2 and P4, z3 confirms ``inv_4``; it left the
       closure misses.
     - ``tests/test_place.py`` (closure cases).
   * - P12
     - The jumper's geometry had no template checks (Mn.a against V1.a and
       Mn.c, V1.b on adjacent tracks).
     - low
     - Both are template checks.
     - ``tests/test_template.py``.

Findings of the second extraction
---------------------------------

These came up while ``gestep_ls_wilson_1`` was extracted with klayout-pex
0.6.12 and run on its benches (``python -m gestep kpex`` and
``python -m gestep shifters``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - klayout-pex writes its devices without ``pre_layout=0``, so the kit's
       hv models added their own estimate of the wiring charge on top of the
       extracted capacitors. The fall delay at tt came out 8 % slower than on
       the Magic netlist while klayout-pex had less wiring on every net.
     - medium
     - ``python -m gestep kpex`` adds ``pre_layout=0`` to every device that
       does not set it, as Magic's netlist does. The fall delay is then 11 %
       faster, in line with the smaller wiring.
     - ``tests/test_kpex.py``; the shifter report.
   * - K2
     - In RC mode the klayout-pex netlist splits each net into pieces joined
       by resistors of 0.1 to 17 ohm. With the static bench's
       ``gmin=1e-18`` ngspice's ``.op`` failed every stepping method at tt
       and took a transient operating point that gave -0.65 uA from VDD.
     - medium
     - The second extraction runs in CC mode, as Magic's is capacitance only.
       The resistors are far below the channels' and do not move the figures
       in the report.
     - The static rows of the shifter report, which match Magic's to 0.1 %.
   * - K3
     - klayout-pex runs the kit's LVS with device combining off, so it reports
       "Netlists don't match" on the two fingers of MNA, although every net
       pairs.
     - low
     - Our check joins parallel fingers and compares every device of the
       renamed netlist with the CDL, terminal by terminal. Net names come
       from kpex's own cross-reference.
     - ``tests/test_kpex.py``; ``make pex``.
   * - K4
     - klayout-pex gives 20 to 36 % less wiring capacitance than Magic on
       every signal net of the shifter (MOUT 2.86 against 4.30 fF, and 1.17
       against 2.14 fF between MOUT and XR). Both read the same coefficients
       from the kit, and a probe outside the repository found them equal for
       area and fringe terms. The gap is the Metal1 sidewall term: for two
       Metal1 wires 10 um long, 0.18 to 1.0 um apart, kpex 0.6.12 gave 1.17
       to 0.15 fF and Magic 8.3.629 2.21 to 0.30 fF. kpex's sidewall
       extractor halves the kit's coefficient for each pair of facing edges,
       where this Magic applies it whole. With kpex's sidewall doubled, every
       net came within -3 to +6 % of Magic in that probe.
     - medium
     - Not fixed. The report shows the nets and pairs and the cause. Every
       figure of the report still agrees within 15 % (largest -11 %), because
       the devices carry most of each stage's charge. Which convention is
       right needs a field solver, and FasterCap is not on this machine.
     - ``plan:kpex:gestep_ls_wilson_1:wiring``; the shifter report.

Findings of the standby study
-----------------------------

These came up while the standby supply was chosen and the standby Liberty
was characterised (``python -m gestep standby`` and ``python -m gestep lib``
on ``signoff/gestep_standby.toml``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - ``gestep_nand2_1`` keeps less than 25 % of VDD as NML from 2.4 to
       3.0 V upward, by corner, on both inputs (24.8 % at ss, -40 C and
       3.2 V). Its switching point sits low, because one pMOS pulls up against
       two nMOS in series. ``gestep_inv_1`` keeps 25 % up to 3.3 V.
     - low
     - Not fixed: the standby supplies (0.765 and 0.85 V) are far below the
       band, and the 25 % rule is the study's own. A wider nMOS stack would
       move the point up at a cost in layout.
     - ``plan:case:nand2_noise_margin``; the standby report lists every such
       sweep.
   * - S2
     - At the standby supply the cells' own edges take up to hundreds of
       nanoseconds, while the 3.3 V slew index stops at 3 ns and the 3.3 V
       windows at about 20 ns. The first standby tables were extrapolations,
       and windows stretched with a print step stretched alike gave an
       output slew of 45 ns where ngspice gives 28 ns.
     - medium
     - Each standby corner widens its slew index by a power of 4 from the
       study (16 and 256), the characteriser lengthens a window by 4, 16 or
       64 times until every point settles, and the time step follows the slew
       index only, never the window.
     - ``signoff run signoff/gestep_standby.toml`` (arcs at grid points and
       bends).

Fresh review of the standby change
----------------------------------

One reviewer who had seen only the standby requirements and the change read
the diff and ran the study on the inverter with its own second simulations.
No finding made V_sb or the standby Liberty wrong. The findings and what was
done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The transfer function at VIL was printed but never judged, and VIH,
       VOH and VOL had no second simulation.
     - medium
     - The study runs the transfer function and the operating point at both
       unity-gain points of the worked inverter and fails on a gain more
       than 0.1 from 1 in size or an output more than 5 mV from the curve.
     - ``tests/test_standby.py`` (cases just past both tolerances).
   * - V2
     - The delay into 20 fF had no second simulation. With a largest step of
       1 ns the sweep reads 2 to 7 % low against 10 ps steps.
     - medium
     - The worked inverter's delays at V_sb are run again with 10 ps steps;
       the study fails beyond 10 %.
     - ``tests/test_standby.py``; the standby report.
   * - V3
     - The leakage report's comparison with the libraries had no bound, and
       the kit's Liberty counts the gate current that our runs left in the
       input sources.
     - medium
     - The comparison takes the power from VDD and from the inputs held
       high, and fails outside 0.7 to 1.4. The report says that our own row
       repeats the characteriser's method.
     - ``tests/test_leakage.py`` (cases just past both ends).
   * - V4
     - A V_sb that rounded to exactly 3.3 V, the top of the sweep, was
       accepted.
     - medium
     - V_sb on or above the top fails, and a sweep that first passes at its
       second point is a result.
     - ``tests/test_standby.py``.
   * - V5
     - The window retry applied to the 3.3 V corners too, where an unsettled
       output had failed the run, and the scale that served is recorded
       nowhere.
     - low
     - Only a corner with a widened slew index retries. The scale is still
       not recorded.
     - ``tests/test_char.py``.
   * - V6
     - Rounding the slew scale up to a power of 4 took a ratio of 79 to 256,
       so the slow standby index started above the cells' own light-load
       transitions.
     - low
     - Powers of 2. With the slow index at 128 times, the sign-off's checks
       between grid points then missed by 5 to 8 % on five-point tables, so
       the standby tables take nine points a side.
     - ``tests/test_standby.py``; ``signoff run signoff/gestep_standby.toml``.
   * - V7
     - Two tests accepted any error, and the "never" branch was tested only
       through the log parser.
     - low
     - The tests match their messages, and a deck whose output never moves
       gives "never" on both edges.
     - ``tests/test_standby.py``, ``tests/test_leakage.py``.
   * - V8
     - The first failing sweep waited for every other submitted deck.
     - low
     - The pool cancels the runs that have not started.
     - None; it costs time only.

Findings of the routed block
----------------------------

These came up while ``aon_ctrl`` was placed, routed and signed off
(``make block`` and ``signoff run``, routed).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - With Metal1 rails alone, nothing in the block joined the rows' VDD
       rails or their VSS rails, so ``check_power_grid`` failed on both and
       an LVS would see one net per rail.
     - high
     - A ring of Metal2 and Metal3 in the margin joins every rail at both
       ends, with Via1 only outside the core.
     - ``check_power_grid`` on VDD, VSS and VDDL in ``block/flow.tcl``;
       LVS of the block in ``signoff run``.
   * - B2
     - A Metal2 special wire for VDDL over the shifter column made
       ``check_placement`` fail (DPL-0010, blocked layers), because the
       shifters use Metal2 inside.
     - medium
     - The shifters' own VDDL pins, full height on one x, join each column
       end to end. Legs and a bar in the bottom margin take VDDL to the
       block pins.
     - ``check_placement`` and ``check_power_grid -net VDDL`` in the flow.
   * - B3
     - ``place_inst -status FIXED`` is refused. The database's name for DEF
       FIXED is FIRM.
     - low
     - The flow uses FIRM, with a comment.
     - ``make block``.
   * - B4
     - The flow's platform tracks do not match our grid. In a probe with
       them, 35 of 167 Metal2 wires lay on our tracks.
     - low
     - The flow makes its own tracks, Metal1 at y = k x 0.42 um and Metal2 at
       x = 0.24 + k x 0.48 um.
     - ``make block`` (zero routing violations).
   * - B5
     - A block needs the kit's DEF layer map and our cell GDS together, and a
       placed cell without a layout would stream as an empty cell.
     - medium
     - ``block/stream.py`` takes each placed cell's GDS and stops on one
       that is missing.
     - ``tests/test_block.py``.

Fresh review of the block change
--------------------------------

One reviewer who had seen only the block requirements and the change built
the block in a clone, ran variants of the flow and checked the antenna figures
by hand. No finding was of high severity. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - The block documents claimed that ABC's Liberty mapper needs a buffer,
       but on this design Yosys 0.69 maps with ``abc -liberty`` too, to the
       same 20 inverters and 21 NAND2s.
     - medium
     - The documents say that both work here, that an earlier probe stopped
       with "status B", and why NAND and NOT with a techmap are kept.
     - ``doc/block.rst``; ``block/synth.ys``.
   * - Q2
     - The plan's Metal2 strap over the shifter column is not built, and only
       the review table said why.
     - low
     - ``doc/block.rst`` says so and ``plan:block:vddl_strap`` lists it.
     - The pending list.
   * - Q3
     - The density step ignored every exit status, and one table line was
       enough to pass it.
     - low
     - ``block/density.py`` fails on an exit status other than 0 or 1, a
       missing layer, or a failed rule outside the density deck.
     - ``tests/test_block.py``.
   * - Q4
     - ``hilomap`` places one tie per constant bit, not per level.
     - low
     - The document says per bit.
     - ``doc/block.rst``.
   * - Q5
     - The garbled-DEF test passed on any failure, and a DEF with no
       component streamed an empty block.
     - low
     - ``block/stream.py`` stops on a DEF that places no cell; the tests
       match their messages.
     - ``tests/test_block.py``.
   * - Q6
     - ``make block`` left the last good database and GDS in place, so a
       local ``make test`` after a failed flow judged the old block.
     - low
     - ``make block`` empties ``build/block`` first.
     - ``make block``.

Review of the placer split
--------------------------

One reviewer who had seen only the requirements and the plan worked five
cases on a copy of the first release's placer, with the spacing rules turned
into exact gap widths to stand in for the split (Review of the placer split).
The rows below give what the split as built does with each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - With every gap at its kind's width, ``gestep_ls_wilson_1`` had no
       layout up to 73 sites; its only known layout leaves 7.175 um after MNA
       and starts the p row 1.385 um late. Placement alone offered 48 sites
       with many tied orders.
     - high
     - A spacer per gap and a start offset per row, costed after width and
       Activ; the crossing bound counts blocked tracks; an order that does
       not route is repaired with the best spacers that route and then cut
       whole. This is not enough: the split's first placement of the shifter
       (48 sites) is proven dead in Metal1 at any spacers and does not route
       with jumpers, which took 226 CPU-s of CP-SAT, and even the gate positions of the committed layout do not
       route with every contact column at its least offset. The shifter is
       placed by the first release's single model through its hint file.
     - Not met. ``plan:place:gestep_ls_wilson_1`` and
       ``plan:placer:wilson_cpu`` list it, and
       ``test_wilson_is_placed_by_its_hint`` only holds the committed script
       to 53 sites and its hint file; no test places the shifter with the
       split.
   * - T2
     - With fixed gap widths, the patch that drops ``cnt_f_contact_to_gate``
       moved nothing, so the fault was not caught.
     - medium
     - One offset variable per row and gap kind, bounded below by the named
       groups and kept at its bound by the left-packing term. The patch drops
       Cnt.f for the end kind of the n row, and ``off_n_end`` falls to the
       Cnt.j bound (0.08 um from the gate edge to the contact centre, so the
       contact touches the gate).
     - ``test_dropped_contact_rule_pulls_column_onto_gate``; the sign-off
       fault ``dropped_poly_to_contact`` (drc, and since N6 the HvStack
       check).
   * - T3
     - ``gestep_nand2_1`` with one gate pairing routes only with a jumper and
       ties the other on width and Activ, so a loop that took the first
       routed placement would give up a Metal2 track of the block.
     - medium
     - The loop routes in Metal1 first and cuts a placement that routes only
       with a jumper while placements of the same width and Activ remain.
       The first placement of ``gestep_nand2_1`` is cut that way and the
       second routes in Metal1.
     - ``test_nand2_routes_in_metal1_after_cutting_a_jumper_placement``.
   * - T4
     - Models built by iterating Python sets change with ``PYTHONHASHSEED``,
       and CP-SAT's results differ between 1, 2 and 4 workers.
     - medium
     - Every model is built in sorted order, including two groups of the
       first release's single model that still iterated sets; the worker
       count is a constant (2); the closure table gives each proof's rlimit
       spend, and a proof over a quarter of its rlimit fails the cell.
     - ``test_models_do_not_follow_the_hash_seed``,
       ``test_placer_repeats_itself_byte_for_byte``.
   * - T5
     - ``gestep_dfrbp_1``'s characterisation broke its budget line, and pytest
       and the z3 checks had none.
     - high
     - pytest runs in parallel worker processes; the closing note of the
       issue gives pytest's and the z3 checks' CPU time. The flip-flop's part
       comes with that cell.
     - ``.ci/run`` stage times; ``plan:review:T5``.

Findings while building the placer split
----------------------------------------

These came up while the split was built and the closure cases were placed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A cut that forbids an order with its spacers or smaller ones let the
       loop walk through the spacers of an order that can never route:
       ``gestep_inv_1`` with the Cnt.f fault tried 40 placements that
       differed only in spacers.
     - high
     - Before an order is cut, the placement model with that order held and
       the routing model on its positions are solved as one. That proves
       that no spacers route it, or gives its best spacers, and the whole
       order is then cut.
     - The z3 cut proof, which repeats that solve for every cut order.
   * - P2
     - ``gestep_aoi21_1`` and ``gestep_nand3_1`` find no routable order
       within five placements, and ``gestep_nor2fold_1`` none either, though
       the first release's single model routes the first two. Each of those
       orders passes the crossing bound and is then proven dead by the
       repair's presolve; most of the time goes into the placement solves
       (149 CPU-s for ``gestep_aoi21_1`` in the review's run). Which rule kills the orders
       was not measured beyond one probe: on ``gestep_nand3_1``'s first order,
       dropping any one of six groups makes it routable.
     - high
     - None yet. The loop walks the orders one at a time.
     - ``tests/cases/place/closure/misses.txt``; ``plan:placer:crossing``.
   * - P3
     - For the shifter, CP-SAT did not prove the optimum of the net spans or
       the pairing within 60 units of work on 4 workers (1,420 CPU-s).
     - medium
     - Only width, Activ and spacers are proven; the tie-breaks get 0.2
       units each and only choose among placements that tie. The z3
       placement proof is on the proven terms.
     - ``doc/placer.rst``.
   * - P4
     - An interrupted ``Thread.join`` left the solve thread marked as ended,
       and the process aborted at exit ("terminate called without an active
       exception").
     - medium
     - The main thread waits on an event, not on the join.
     - ``test_interrupt_stops_place_and_writes_nothing``.
   * - P5
     - An order cut in the Metal1 search is proven dead in Metal1 only. A
       jumper layout of it that is narrower than the Metal1 result is found
       only where the placement itself routes with jumpers.
     - low
     - None; listed.
     - ``plan:placer:metal1_proof``.
   * - P6
     - The three closure cases written from the planned topologies
       (``gestep_ls_xlatch_1``, ``gestep_lsdrv_4``, ``gestep_dfrbp_1``) cost
       far more than the test budget: the half latch stops at three
       placements after 274 CPU-s with no layout, and the other two have no
       first placement after 15 CPU-minutes each.
     - high
     - They stand in ``tests/cases/place/large`` and are not placed in CI.
     - ``plan:placer:model_size``.
   * - P7
     - The z3 check passed a script with the chosen placement's own order
       added as a cut, and a jumper layout written at ``--limit 1`` although
       a Metal1 layout of the same width and Activ exists.
     - medium
     - The cut proof also routes each cut placement as placed, and the
       placement proof of a jumper layout asks whether the Metal1 crossing
       bound admits an uncut placement as narrow and as short.
     - ``tests/test_solve.py``.
   * - P8
     - A cut dropped from the block whose placement ties the chosen one on
       width, Activ and spacers passes the check.
     - low
     - None; the tie-breaks are not proven, so a proof on the full score
       would refuse layouts that the loop may rightly write.
     - ``test_dropped_cut_is_found`` as a listed miss;
       ``plan:placer:tie_proof``.

Fresh review of the placer split
--------------------------------

One reviewer who had seen only the requirements of the split and the change
read the diff, placed the small cells and the closure cases, edited solution
blocks, sent Ctrl-C at a sweep of delays and searched for placements that the
crossing bound refuses but that route. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Ctrl-C during the z3 check of ``place --check buf_2``: in 3 of 14
       trials z3's unknown was taken as a failed check and the script renamed
       into place, the interrupt was lost in a destructor and the run ended
       with exit 0, or it came back as a ctypes error and the next cell went
       on.
     - high
     - z3's unknown after an interrupt raises Interrupted, and between queries
       the signal only sets a flag that is raised once the check returns.
       Ten trials at delays from 0.5 to 4 s after the loop routed gave one
       line and no file each.
     - ``test_interrupt_during_the_z3_check``.
   * - F2
     - The closure test read the status column as one word, so rows of
       "not closed" were lost and the test failed.
     - high
     - The table prints ``open`` for a cell with no layout.
     - ``test_closure_cases_and_their_listed_misses``.
   * - F3
     - The crossing bound blocked the gap entry track of a column twice where
       the finger's own contact Metal1 already covers it (n widths of 0.15 to
       0.38 um and others), so it could refuse a placement that routes.
     - medium
     - The entry track counts only for fingers whose contact Metal1 leaves it
       free. No test compares the bound with the routing model's coverage for
       every width.
     - The library's layouts did not change.
   * - F4
     - The placer design said that no placement at all is narrower or
       shorter in Activ, but an order cut in the Metal1 search is proven dead
       in Metal1 only.
     - medium
     - The text says so (P5).
     - ``plan:placer:metal1_proof``.
   * - F5
     - The loop cut an order whole even when its repair stopped at its limit,
       and kept the status ``optimal``.
     - medium
     - Such a repair leaves the result ``feasible``, and the log line says
       that the repair gave no routing.
     - Not seen on any case; all repairs so far were decided.
   * - F6
     - The placer report still described the single model.
     - medium
     - It was rewritten in a later commit of the change than the one
       reviewed.
     - ``doc/reports/placer.rst``.
   * - F7
     - Row T5 claimed parallel pytest workers that the reviewed commit did
       not have, and row T1 claimed a test that places no cell.
     - medium
     - pytest-xdist came in a later commit; T1 is marked as not met.
     - This table.
   * - F8
     - A cut with a slot left empty crashed the check with a traceback, and
       the check's one-line errors named the cell, not the file.
     - low
     - The check refuses such a cut with one line that names the file.
     - ``test_cut_that_leaves_a_slot_empty``.
   * - F9
     - A script that fails the z3 check is still renamed into place, which
       the design text did not say.
     - low
     - The text says so: a listed miss keeps its layout.
     - ``doc/placer.rst``.
   * - F10
     - Row P2 blamed the crossing bound without a measurement.
     - low
     - P2 now gives what was measured.
     - This table.


Findings of a newcomer's run
----------------------------

The library was built from a fresh clone with an empty HOME, as a new user
would. Every rebuilt view equalled the committed one, but the cases below did
not behave as a user would expect. One more fault (N9) turned up while fixing
them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - With ``build/`` on a read-only mount, ``place``, ``make cells``,
       ``make lef``, ``make lib`` and ``make drc`` ended in Python tracebacks
       of 23 to 27 lines.
     - medium
     - The command line turns an ``OSError`` with a path into one ``error:``
       line, a layout script does the same for its GDS, ``place`` checks its
       output folder before it solves, and every make recipe that builds a
       view or the block checks its folder first.
     - ``test_read_only_build_stops_with_one_line`` (a read-only bind mount
       in a mount namespace of its own).
   * - N2
     - A wrong ``PDK_ROOT`` gave one Magic, KLayout or OpenROAD line per cell
       that never named ``PDK_ROOT``, and ``make lib`` had already emptied
       ``build/extracted``.
     - medium
     - Each recipe that calls the kit or a tool checks
       ``PDK_ROOT/ihp-sg13g2`` and its tools first and stops with one line.
       Extraction runs cell by cell, so no folder is emptied.
     - ``test_wrong_pdk_root_stops_with_one_line``,
       ``test_missing_tool_stops_with_one_line``.
   * - N3
     - ``make z3`` exited 2 on the shipped tree, because the shifter's proof
       is undecided although the pending list holds it.
     - low
     - ``solve --check`` takes ``--pending`` as ``place`` does, and ``make
       z3`` gives it.
     - ``test_listed_open_proof_passes_solve`` and the cases beside it.
   * - N4
     - Every make target was phony, so a second ``make`` redid placement,
       Liberty and the standby study (about 25 minutes).
     - medium
     - File targets with their prerequisites (CDL, hint file, the sources
       that each step imports, the rule table, the corners). One cell's
       change still characterises every cell, because each corner's Liberty
       holds them all.
     - ``tests/test_make.py`` on a tree brought up to date by ``make -t``,
       and the CI stage that asks ``make -q`` after the views are built.
   * - N5
     - ``lib`` printed every cell's line within 6 s at the end, because the
       leakage runs queued behind all arcs, and the standby study printed
       nothing for 9 to 10 minutes.
     - low
     - Runs are handed out cell by cell and corner by corner, and each group
       prints its line when its last run ends.
     - ``tests/test_char_progress.py``, ``tests/test_standby_progress.py``.
   * - N6
     - The PCells drew ``HvStack`` with ``kind='q'`` or ``w=0.1`` (contact
       outside Activ) silently, and ``gates='abc'`` left an empty cell.
     - medium
     - One check per PCell from the rule table, called by KLayout's
       ``coerce_parameters`` and by the layout builder, refuses the
       parameter with its allowed range and draws nothing. The placer fault
       ``dropped_poly_to_contact`` is now refused by this check before DRC
       sees it, so its entry gives the check's message.
     - ``tests/test_pcell_params.py``; the fault in ``signoff run``.
   * - N7
     - ``gestep_tie`` had a negative leakage at ``typ_standby``, and higher
       leakage at 25 C than at 125 C at 3.3 V; both were ``.op`` noise.
     - medium
     - A state below 0.1 fA per supply is written as that bound with a
       comment, the leakage check accepts the bound only over an ``.op``
       below it, and the datasheet prints ``< x``.
     - ``tests/test_leakcheck.py``, ``tests/test_char.py``,
       ``tests/test_datasheet.py``, and ``make leakcheck``.
   * - N8
     - The README gave no build times, no tools per target, and did not say
       that ``make`` needs the Python package index or which commands write
       into committed folders.
     - low
     - The README says so; a test compares its table of what each target
       needs with the checks in the Makefile.
     - ``test_readme_gives_what_each_target_needs``,
       ``test_readme_names_commands_that_write_committed_folders``.
   * - N9
     - ``place --check --pending`` passed a listed cell whatever its z3 check
       found, a violated constraint included.
     - medium
     - A listed cell passes only when its proof is undecided or z3 finds a
       layout that scores as well or better; ``solve`` applies the same rule.
     - ``test_listed_cell_is_excused_only_an_open_proof``,
       ``test_solve_fails_what_the_pending_list_does_not_hold``.

Fresh review of the repair
--------------------------

One reviewer who had seen only the repair's requirements and its change probed
the Makefile, the tests and the documents in a clone of their own (no full
``make``, no CI run).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - ``make leakcheck`` in a fresh clone found no extracted netlists, and
       ``make shifters`` read ``build/kpex`` without depending on it.
     - medium
     - ``leakcheck`` depends on the netlists, and the klayout-pex netlists
       are file targets that ``pex`` and ``shifters`` depend on. The README
       rows say what each needs.
     - ``test_readme_gives_what_each_target_needs``.
   * - V2
     - A removed hint file or cell went unnoticed, so the shifter kept the
       single model's script and the Liberty kept a removed cell.
     - medium
     - Each cell's hint state and the list of cells are kept in
       ``build/state``, rewritten only when they change, and the scripts, the
       Liberty and the standby study depend on them.
     - ``test_removed_hint_file_places_its_cell_again``,
       ``test_removed_cell_characterises_again``.
   * - V3
     - With ``build/`` read-only, ``make place`` solved the shifter for about
       12 minutes and then printed no ``error:`` line; only four recipes
       checked their folder.
     - medium
     - ``place`` checks its output folder before it solves, and every recipe
       that builds a view or the block checks its folder.
     - ``test_read_only_build_stops_with_one_line`` (``make place`` and
       ``place --check``), ``test_output_under_a_file_stops_before_solving``.
   * - V4
     - The README said that only ``update`` writes into committed folders,
       but ``make rules`` rewrites the rule table.
     - low
     - The README names both, and ``rules`` has a row in the target table.
     - README.
   * - V5
     - The recipes relied on the argument parser's defaults for the
       netlists, corners and work folders, which are not prerequisites.
     - low
     - Every option that names a file or folder is given in the recipe.
     - Makefile.
   * - V6
     - The tests call ``sta``, ``iverilog`` and ``unshare``, which neither
       the ``test`` recipe nor the README listed.
     - low
     - Both list them, and ``.ci/run`` installs ``iverilog`` and
       ``util-linux`` and checks the three tools.
     - ``test_readme_gives_what_each_target_needs``; the tools stage.
   * - V7
     - The README's ``make test`` time came from a run before this change.
     - low
     - The time is taken from a ``make test`` of this change in a built
       clone with nothing else running.
     - README.
   * - V8
     - ``ContactRow`` on poly with ``l = 2`` drew poly outside the cell, and
       a ``Frame`` of one site gave an empty range for ``well_left``. A bad
       PCell call in a generated layout script still ends in a traceback.
     - low
     - The poly pad or gate keeps half of Gat.b to the cell edge, and the
       frame names the sites a VDDL island needs. The traceback is left,
       because the scripts are generated and never edited.
     - ``tests/test_pcell_params.py``.
   * - V9
     - The leakage text said that the sign-off refused the 1 fA bound for
       every sub-fA state; it refused one, and 0 for four. The 0.1 fA
       resolution rests on the noise of one cell without a DC path, the tie.
     - low
     - The text gives what failed. No other cell without a DC path exists
       yet to measure.
     - Characterisation, Leakage.
   * - V10
     - The site LEF rule ran with no GDS prerequisite and could race the
       cell LEF runs under ``make -j``.
     - low
     - It waits for the first cell's LEF, whose run writes the site too.
     - Makefile.
   * - V11
     - Nothing ran the shipped ``make z3`` case.
     - low
     - A test runs the shifter's check with the pending list (about 47
       CPU-s).
     - ``test_shipped_wilson_is_a_listed_miss_of_make_z3``.

Findings while drawing the cross-coupled shifter
------------------------------------------------

Our own runs and ``signoff run`` found these while ``gestep_ls_xlatch_1`` was
designed, drawn and characterised, and while the shifter report was set up
for three shifters.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - X1
     - The plain half latch keeps X = VDD with VDDL off, from X = 1, at 39 of
       54 process, temperature and VDD points on its schematic.
     - high
     - MPL, a pMOS held off by the diode MPT, leaks into MOUT more than MNA
       leaks out of it at every corner, which costs about 300 pA at ff,
       3.6 V, 125 C while A is high.
     - ``xlatch_vddl_off_all``, ``xlatch_vddl_off_mismatch``; the study in
       Level shifters, With VDDL off.
   * - X2
     - With the leakage bias alone, the leakage on MOUT grows with the
       voltage across it when cold, so from X = 1 MOUT stops near 2.4 V at
       -40 C. X stays below 0.05 V and the row passes, but up to 13 uA flow
       through the output inverter.
     - high
     - A keeper MPK (0.30/6.00 um, gate X) takes MOUT to VDD once X is low.
       The lowest VDDL at ss, 3.6 V, -40 C moves from 0.865 to 0.874 V.
     - The ``idd_from_high_pa`` print of ``ls_xlatch_off``; the study table.
   * - X3
     - GH is held only by MPT. When A rises, MOUT pulls GH down by about
       0.5 V through MPL's overlap, and MPL leaks more until GH recovers.
     - medium
     - None in the circuit. Our row ``xlatch_settle`` holds the VDD current
       1 ms after the edge to the static limit. On the schematic it reads
       1,285 pA after 1 us at the slow corner, and 1 ms after the edge it is
       at most 492 pA (ff, 125 C); at ss, -40 C it is still 50 times its
       ``.op`` value then.
     - ``xlatch_settle``.
   * - X4
     - At -40 C GH and MOUTB carry femtoamperes, and ``.op`` does not
       converge from the default start on the extracted netlist. ngspice then
       falls back to a transient start that stops short of the DC state:
       706 nA of static current at ss, 3.6 V, -40 C, which ``signoff run``
       failed and noted as a transient fallback.
     - high
     - The shifter's benches set a ``.nodeset`` on every inner net and allow
       1,000 Newton steps, and the VDDL-off bench takes abstol = 10 aA. No
       run of the last ``signoff run`` falls back.
     - ``signoff run`` spec notes.
   * - X5
     - The shifter's fall outlasts the characteriser's first window at the
       slowest input transition, so ``make lib`` stopped at the typical
       corner.
     - medium
     - The 3.3 V corners take a second window four times longer before the
       arc fails, as the standby corners already did.
     - ``tests/test_char.py``.
   * - X6
     - Two shifters in the rows of a flipped pair, offset by 15 to 19 sites,
       make the kit's generated nBuLay pinch between their NWell bridges
       (NBL.b). The abutment check's sample met it once a second shifter
       width joined the library; ``gestep_ls_wilson_1`` has it too.
     - medium
     - None yet: the bridge needs a shape that leaves no neck. The block
       keeps its shifters aligned, and the case is listed.
     - ``tests/test_abutment.py``,
       ``gestep:abutment:rows_5.04um/NBL.b``.
   * - X7
     - The split placer finds no routable placement: all 40 placements of
       its loop, at 59 sites, are dead in Metal1 at any spacers and none
       routes with jumpers (4,726 CPU-s).
     - medium
     - The cell is placed by the single model through a hint file, feasible
       at 60 sites with 4 jumpers, and counts as not closed.
     - ``plan:place:gestep_ls_xlatch_1``.
   * - X8
     - The kit's ``sg13g2_LevelUp`` keeps X high with VDDL off from X = 1
       (3.28 V at typ) with about 12 uA through its output inverter.
     - none for us
     - Reported beside our shifters; ours meet the VDDL-off rows.
     - ``doc/reports/shifters.rst``.
   * - X9
     - The stage estimate took I from an ``.op`` with every net after the
       stage free, so the Wilson's MOUT rise saw X mid-way, the feedback
       device off and 4.09 uA, against about 20 uA during the real edge, and
       estimated 5 ns.
     - medium
     - The later stage nets of an edge are held at their level before the
       edge. The MOUT rise now takes 19.6 uA at ``typ_3p30V_25C`` on the
       schematic of the cell as it was, and its estimate came to 0.78 of the
       ngspice delay.
     - ``tests/test_sizing.py``; ``doc/reports/sizing.rst`` and the stage
       tables of ``doc/reports/shifters.rst``.
   * - X10
     - The resized Wilson of the search (ten devices changed, 880 ps fall on
       the schematic) cannot be drawn: CP-SAT proves the single model
       infeasible for it with jumpers offered. With its input pMOS at
       1.48 um the island check refuses it before placement.
     - medium
     - The drawn cell took two of its changes (MNB 0.74/0.45, MPM
       1.48/0.60). The widest island device is 0.94 um. The redesign of Z1
       replaced both.
     - Z1.
   * - X11
     - The single model's closure row had no loop count when CP-SAT found no
       layout, so ``place`` ended in a traceback instead of its table.
     - low
     - The row carries its loop count on every path.
     - The ``place`` runs of the resize study.
   * - X12
     - The resized Wilson's fall depends on how long A was high, because
       DIODE and FBN recover from the rise by subthreshold current. On the
       Magic netlist at the slow corner, 1 fF, it is 2.11 ns 5 ns after the
       rise, 2.29 ns after 20 ns, 2.37 ns after 100 ns and 2.57 ns from DC.
       Our characteriser takes the fall one window (about 6 ns) after the
       rise, 2,155 ps at a 400 ps slew; ``signoff run`` starts it from the
       state 10.7 ns after the rise, 2,277 ps, so the arcs item misses its
       5 % by 0.3 %.
     - medium
     - Starting each edge from DC in the characteriser gave 2,567 ps, 13 %
       from ``signoff run``'s figure, so it was taken back. The circuit was
       changed instead (Z1).
     - Z1.
   * - X13
     - ``signoff run``'s logic check steps the cross-coupled shifter by a
       time that the typical and slow Liberty give (5.4 ns), and at ff and
       fs its fall takes longer on the extracted netlist.
     - low
     - The cell's ``step_ns`` is 20, with the reason in the configuration.
     - The logic check.

Fresh review of the cross-coupled shifter
-----------------------------------------

One reviewer who had seen only the issue, the plan's level-shifter section
and the locked limits read the change of the cross-coupled shifter (before
the Wilson's resize), ran its benches and rebuilt its views in a clean clone.
The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - Y1
     - The shifter report was not rebuilt after its generator changed, so
       ``make shifters`` failed its diff.
     - high
     - Rebuilt with the final netlists of both shifters.
     - ``make shifters`` in CI.
   * - Y2
     - A new test read ``tests/cases/shifters/off.log``, which ``.gitignore``
       keeps out of a commit, so pytest failed on a clean clone.
     - high
     - Renamed to ``off.txt``.
     - The clean-clone CI run.
   * - Y3
     - The sizing report was the old one.
     - medium
     - Rebuilt for both shifters, and the pending row says what it covers.
     - ``doc/reports/sizing.rst``.
   * - Y4
     - The VDDL-off state rests on a leakage race. Holding MOUT and
       sweeping it, the smallest ratio of pull-up to pull-down leakage below
       VDD/2 is 2.09 at fs, 25 C, 3.0 V (2.28 on the Magic netlist), and the
       rows read X near 1e-10 V, so they give no warning as it shrinks. 300
       mismatch samples there all pass.
     - medium
     - Not done: no row watches the ratio yet.
     - Listed in the closing note of the issue.
   * - Y5
     - The lowest VDDL is a ratio fight with no mismatch row. At ss, 3.6 V,
       -40 C, 200 samples range from 0.856 to 0.891 V, sigma 6.1 mV.
     - low
     - Not done; the row would cost about 40 bisections in each CI run.
     - Listed in the closing note of the issue.
   * - Y6
     - The settle paragraph mixed the slow and fast corners and called the
       cold current settled after 1 ms.
     - low
     - Reworded with the figure of each corner.
     - Level shifters, With VDDL off.
   * - Y7
     - The second characterisation window applies to every cell at the
       3.3 V corners, not only to the shifter, and its comment understated
       the fall (8.6 to 12.4 ns at the slow corner).
     - low
     - The comment gives the figures. A per-cell window was not built.
     - ``tests/test_char.py``.
   * - Y8
     - The abutment test sampled offsets 0, 16 and 30 of three pairings.
     - low
     - It now samples 0 and 30 sites, and 14, 15, 19 and 20 each way, for all four
       pairings and lists each flagged case.
     - ``tests/test_abutment.py``.
   * - Y9
     - X with VDDL off was compared between the extractions at 15 %, though
       it sits at the solver's floor.
     - low
     - It is shown but not compared.
     - ``test_vddl_off_state_is_not_compared_between_extractions``.
   * - Y10
     - The power-up deck's comment was the Wilson's.
     - low
     - Reworded.
     - ``benches/ls_xlatch_powerup.sp``.

Findings of the held fall
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - Z1
     - After A was held high, the Wilson fell up to 20 % later than its
       Liberty, because DIODE recovered by subthreshold current.
     - high
     - MFB became an nMOS under MNB, gated by X; MPX returns DIODE to VDD.
     - ``wilson_fall_settled``, ``wilson_fall_held``.

Findings between grid points
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - I1
     - Between grid points the 3.3 V tables fell up to 12 % short of ngspice
       with five points a side.
     - high
     - Nine points a side for shifters, 14 by 15 for logic cells.
     - ``python -m gestep between``.

Findings of the CI runs on two and six cores
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - klayout-pex wrote the Wilson's devices in another order in a clean
       clone, and the shifter report's static current moved from 0.376 to
       0.377 pA, so ``make shifters`` failed its comparison.
     - medium
     - ``python -m gestep kpex`` sorts and numbers every element afresh.
     - ``tests/test_kpex.py``; ``make shifters``.

Findings of a slow input edge
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - E1
     - On input ramps of microseconds the Wilson's X crosses VDD/2 several
       times, and no document said that max_transition is functional.
     - medium
     - The shifter page, the block's port table and the datasheet say it.
     - ``tests/test_datasheet.py``.
