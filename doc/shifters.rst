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

``gestep_ls_wilson_1`` is laid out by the placer with Metal2 jumpers, because
one Metal1 trunk for each net does not route it. The cell is 53 sites wide
(25.44 by 5.04 um, 128.2 um2). Its island, the PWell around it, the NWell
bridge that joins the edge strip to the VDD well and the N+ tie to VDD are in
the row template (Level shifter supply), and the p row starts at 8.23 um. The
keeper's 6 um gate sets most of the rest. The kit's ``sg13g2_LevelUp``, with a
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

``gestep_ls_wilson_1`` has thirteen hv devices. The inner nets keep their
names in the schematic, so testbenches can probe them as ``v(xdut.MOUT)``.

.. list-table::
   :header-rows: 1

   * - devices
     - W/L (um)
     - job
   * - MNIN, MPIN
     - 0.74/0.45, 0.74/0.45
     - input inverter on VDDL, A to AN; MPIN sits in the VDDL well island
   * - MNB
     - 0.74/0.45
     - pulls FBN low when A is low and starts the mirror
   * - MPD, MFB
     - 0.30/0.60, 0.74/0.45
     - diode and feedback device in series from VDD to FBN
   * - MPM
     - 1.48/0.60
     - mirror output, charges MOUT
   * - MNA
     - 2.96/0.60
     - pulls MOUT low when A is high
   * - MPK
     - 0.30/6.00
     - keeper, holds MOUT at VDD while X is low
   * - MNO, MPO
     - 0.74/0.60, 1.48/0.60
     - output inverter, MOUT to X
   * - MNR, MPR
     - 0.30/1.00, 0.30/1.00
     - feedback inverter, X to XR, which gates MFB

When A rises, MNA pulls MOUT down against the keeper and X rises, which turns
the keeper off. When A falls, AN rises and MNB draws current through MFB and
the diode MPD. MPM, five times as wide as MPD, copies it and charges MOUT, and
X falls.
XR then rises and turns MFB off, so the mirror current stops, and the keeper
takes MOUT the rest of the way to VDD. MFB was first gated from MOUT itself,
but it then cut the mirror off with MOUT near 1.4 V, below the output
inverter's trip point, and the fall took 6 ns at tt. Gated from XR, the
mirror runs until X has fallen.

With VDDL and A at 0 V both pull-downs are off, and only leakage decides the
state. If MOUT were low, the mirror would copy MNB's leakage into it, and the
keeper would leak into it too, against the leakage of MNA. The copy tracks the
nMOS leakage that it opposes, so the balance holds at the skewed corners. MNA
is 0.60 um long because at 0.45 um it leaked enough to win in some mismatch
samples: ``signoff sim signoff/gestep.toml ls_wilson_off --schematic --corner
ff_3p60V_125C --samples 40``, with ``--at vdd`` and ``--at temp`` set to each
point, found X held high in 3 of 40 samples at 3.0 V and 125 C, 4 of 40 at
3.0 V and 25 C and 1 of 40 at 3.3 V and 125 C. At 0.60 um every one of the 160
samples of our row ``wilson_vddl_off_mismatch`` ends low, and the longer keeper
makes up for MNA's lost drive. MOUT therefore rises, X = 0 and the keeper holds
that state.

Once VDDL has fallen, leakage alone restores X = 0. That takes up to 1.05 s
at -40 C on the schematic (``restored_s`` of ``ls_wilson_powerdown``; 1.25 s
with the first sizes), so X stays high for that long
after the core supply drops. The isolation cells of the next release are meant
to cover this, and the case is on the pending list until then.

The device lengths trade leakage for speed. MNB keeps the minimum 0.45 um,
because its drive from VDDL sets the falling edge, and MNA gives up some drive
for leakage as above. The devices on VDD that only leak in one state (MPD,
MPM, the output and feedback inverters) are longer, which keeps the nominal
static current at ff, 3.6 V and 125 C at 798 pA on the schematic, below the
1000 pA limit. With mismatch that figure spreads to 1256 pA (30 samples of
``signoff sim signoff/gestep.toml ls_wilson_static --schematic --corner
ff_3p60V_125C --samples 30``, median 886 pA), and 6 samples exceed the limit,
because the subthreshold mirror copies MNB's leakage with a large spread. The
locked row judges the nominal value only, and the case is on the pending
list.

Resized for the falling edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first sizes fell in 1,936 ps on the Magic netlist at ``typ_3p30V_25C``,
against 615 ps for ``sg13g2_LevelUp``. MPM alone charges MOUT, and with the
mirror at 2.2 times a diode current of 9.1 uA that part took about 900 ps;
the input and output inverters took about 260 ps each. MNB went from 1.48 to
0.74 um and MPM from 0.74 to 1.48 um, which doubles the mirror's gain and
halves the charge on FBN. On the schematic the fall went from 1,655 to
1,204 ps at ``typ_3p30V_25C``, and every row of the cell holds. On the Magic
netlist, into 5 fF, it went from 1,936 to 1,368 ps at ``typ_3p30V_25C`` and
from 3,280 to 2,342 ps at ``slow_3p00V_125C``, while the rise went from 459 to
476 ps and from 869 to 897 ps (the shifter report before and after). The figures
come from ``signoff sim`` of each row on the schematic, as on this page, with
``--out`` under a scratch folder.

.. list-table::
   :header-rows: 1

   * - figure (schematic)
     - first sizes
     - drawn now
     - deeper resize, not drawn
     - limit
   * - fall delay, typ / slow (ps)
     - 1,655 / 2,788
     - 1,204 / 2,043
     - 880 / 1,547
     -
   * - rise delay, typ / slow (ps)
     - 419 / 768
     - 426 / 784
     - 414 / 718
     -
   * - static current, ff, 3.6 V, 125 C (pA)
     - 893
     - 798
     - 734
     - 1000
   * - static current over 30 mismatch samples: median, highest, above 1000
     - 972, 1304, 14
     - 886, 1256, 6
     - 780, 1030, 1
     - listed
   * - lowest VDDL at ss and sf, 3.6 V, -40 C (V)
     - 0.856, 0.839
     - 0.856, 0.839
     - 0.856, 0.839
     - 0.9
   * - lowest VDDL at ff, 3.6 V, 125 C (V)
     - 0.681
     - 0.690
     - 0.673
     - 0.9
   * - X with VDDL off, after power-down and after power-up, highest (V)
     - 4.3e-7
     - 4.3e-7
     - 3.5e-7
     - 0.3
   * - X with VDDL off over 160 mismatch samples, highest (V)
     - 4.9e-7
     - 4.9e-7
     - 4.9e-7
     - 0.3
   * - X during a 1 us VDD ramp with VDDL off, peak (V)
     - 1.48
     - 1.31
     - 2.12
     -

Two things limit a faster fall. The first is the static current at ff and
125 C, which is mostly MNB's leakage copied by the mirror, so a stronger
mirror or a shorter MNB raises it. The second is a glitch at low VDDL. While
X is low, MNB holds FBN at 0 V, and when XR falls MFB joins FBN to DIODE. The
charge sharing pulls DIODE down by about 1 V, and MPM pushes a pulse into
MOUT against MNA, whose gate sees only VDDL, so X dips below VDD/2 and the
lowest-VDDL bench fails. A wider MFB or MPM or a shorter MPM speeds the fall
but brings the glitch back.

The deeper resize came from a search over every device that reran the rows'
decks: MNIN 0.30/0.45, MPIN 0.94/0.45, MNB 0.80/0.50, MFB 0.90/0.45, MPM
2.96/0.60, MNA 4.44/0.60, MPK 0.30/3.50, MNO 1.00/0.60, MPO 0.60/0.45 and MNR
0.30/3.00, where MNR is long so that XR falls slowly and the kick stays small.
It holds every row on the schematic, but CP-SAT proves the placer's single
model infeasible for it, jumpers offered, and also for the same netlist with
MNA at 2.96 um or with MPM at 1.48 um. MPIN stops at 0.94 um,
the widest island device that keeps NW.b to the island of a shifter mirrored
below. The case is on the pending list.

Results on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These values come from ``signoff run signoff/gestep.toml``
(``build/signoff/gestep/spec/values.csv``) on the netlist that ``signoff
extract`` writes from the layout of the resized cell. The VDDL-off,
power-down and power-up figures are the highest X over -40, 25 and 125 C and
VDD of 3.0, 3.3 and 3.6 V at each process.

.. list-table::
   :header-rows: 1

   * - corner
     - static current (pA)
     - lowest VDDL (V)
     - X, VDDL off (V)
     - X after power-down (V)
     - X after power-up (V)
   * - typ_3p30V_25C
     - 0.52
     - 0.723
     - 1.8e-7
     - 1.8e-7
     - 1.8e-7
   * - slow_3p00V_125C
     - 65
     - 0.695
     - 9.5e-8
     - 9.5e-8
     - 9.5e-8
   * - ff_3p60V_125C
     - 773
     - 0.664
     - 3.8e-7
     - 3.8e-7
     - 3.8e-7
   * - sf_3p60V_m40C
     - 0.26
     - 0.804
     - 2.7e-7
     - 2.7e-7
     - 2.7e-7
   * - ss_3p60V_m40C
     - 0.045
     - 0.821
     - 9.5e-8
     - 9.5e-8
     - 9.5e-8
   * - fs_3p30V_25C
     - 0.95
     - 0.692
     - 1.2e-7
     - 1.2e-7
     - 1.2e-7
   * - limit
     - 1000
     - 0.9
     - 0.3
     - 0.3
     - 0.3

On the schematic the static current at ff is 798 pA and the lowest VDDL
0.856 V at ss, 3.6 V, -40 C. The extracted netlist gives a lower VDDL at every
corner, by 0.014 to 0.035 V; we have not analysed why.

Our row ``wilson_vddl_off_mismatch`` also holds X low in DC over 40 mismatch
samples at ff, 25 and 125 C and 3.0 and 3.3 V. During a VDD ramp of 1 us with
VDDL off, X follows VDD for a moment and peaks at 1.31 V on the schematic
(``x_fast_peak_v`` of ``ls_wilson_powerup``) before it settles low, so a
load that acts on X during power-up must see VDD settled first.

The lowest VDDL is the lowest at which X also crosses VDD/2 exactly once on
each edge. Below it, in a band about 40 mV wide, X rises, dips below VDD/2 and
rises again while its end levels are still right. The dip is the kick of
the mirror that XR's fall sets off, described under Resized for the falling
edge. The stretch goal of 0.6 V is met at no corner of the resized cell (the
first sizes met it at ff, 0.594 V). At -40 C the hv input devices barely
conduct below 0.8 V, so a lower figure needs another input stage.

The edges, the energy, the static current in each state and the lowest VDDL
on both extractions (Magic and klayout-pex), beside the kit's
``sg13g2_LevelUp`` on the same testbenches, are in the shifter report, which
``make shifters`` rebuilds in CI. Every figure of the two extractions agrees
within 15 %, although klayout-pex puts 26 to 37 % less wiring on each signal
net (design review K4). The stage estimates on the schematic are in the sizing
report.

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
     - 476, 1368
     - 701, 5150
     - 531, 615
   * - internal energy per toggle (fJ)
     - 328
     - 476
     - 357
   * - static current, A = 0 and A = 1, VDD plus VDDL (pA)
     - 0.29, 0.52
     - 0.22, 0.47
     - 171, 155
   * - lowest VDDL (V)
     - 0.723
     - 0.786
     - 0.887
   * - X with VDDL off, from X = 1 (V)
     - below 1e-6
     - below 1e-6
     - 3.28
   * - area (um2)
     - 128.2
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
