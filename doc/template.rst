Row template
============

Every gestep cell is drawn on our own site, ``gestep_hv`` (CLASS CORE,
SYMMETRY Y). A site is 0.48 um wide and 5.04 um tall, and a cell is a whole
number of sites wide. Rows flip on every other row, so neighbouring rows share
their rails. The numbers below come from the rule table
``gestep/rules/sg13g2.toml``, which ``python -m gestep rules`` writes from the
kit, and ``gestep/template.py`` derives them. Rule names and values are those of
the kit's "SG13G2 Layout Rules". Coordinates are given for an unflipped cell
with its origin at the lower left corner, so VSS runs along y = 0 and VDD along
y = 5.04 um.

Rails and tracks
----------------

The rails are Metal1, 0.44 um wide and centred on the bottom and top edges, so
every cell holds 0.22 um of each rail and the neighbour across the edge holds
the rest. The rails carry only VDD and VSS.

Metal1 tracks run horizontally at y = k x 0.42 um for k = 0 to 12, with the
rails on tracks 0 and 12. The pitch holds a Via1 landing (0.19 um via plus
0.01 um of Metal1 on each side, V1.a and V1.c) and the Metal1 space of 0.18 um
(M1.b) with 0.03 um to spare. Tracks 1 and 11 cannot carry signals. A via
landing on track 1 reaches down to y = 0.315 um while the rail ends at
y = 0.22 um, which leaves 0.095 um instead of 0.18 um. On track 2 the gap is
0.515 um, so tracks 2 to 10 carry signals. Tracks 2 to 4 lie over the n row,
8 to 10 over the p row, and 5 to 7 over the gap between the rows. Gate
contacts sit on track 5 for n gates, on track 7 for p gates and on track 6 for
a gate shared by an n and a p device.

Metal2 tracks run vertically at x = 0.24 + k x 0.48 um, which is the Metal2
pitch of the kit's technology LEF with the tracks in the middle of each site.
The block flow sets the same offset with ``make_tracks``. A Metal2 wire and
its space take 0.41 um (Mn.a, Mn.b), well inside the pitch.

Active rows and wells
---------------------

The gate contacts fix the inner edges of the active rows. A contact on track 5
is 0.16 um square (Cnt.a) and must stay 0.14 um from Activ (Cnt.e), so n Activ
ends at 2.10 - 0.08 - 0.14 = 1.88 um. In the same way p Activ starts at
2.94 + 0.08 + 0.14 = 3.16 um.

NWell runs from y = 2.52 um (track 6) to y = 5.26 um, which is 0.22 um past the
top edge and flush with the outer edge of the VDD rail. The flipped row above
brings its own NWell 0.22 um down past the same edge, so the two wells merge
under the shared rail. The extension is there for a cell that stands alone,
without a row above. Inside ThickGateOx NWell must enclose P+ Activ by 0.62 um
(NW.c1), and with the well ending at 5.26 um the p row can reach
y = 4.64 um. Had the well stopped at the cell edge, a lone cell would have
lost 0.22 um of every p device.

The n row mirrors the p row about the middle of the cell, so it starts at
5.04 - 4.64 = 0.40 um and both rows are 1.48 um tall. Devices wider than
1.48 um are folded. Below the n row 0.40 um of ThickGateOx remains inside the
outline, more than the 0.27 um of TGO.a, and across the VSS edge the n rows of
two flipped rows are 0.80 um apart.

The NWell lower edge at 2.52 um is 0.64 um from the n row and 0.64 um from the
p row, against 0.62 um for NW.d1 and NW.c1. pSD has the same lower edge, which
keeps it 0.64 um from every n gate (pSD.j1, 0.40 um) and 0.64 um around every
p gate (pSD.i1, 0.40 um). ThickGateOx covers the whole outline of every cell.
Abutted cells merge their ThickGateOx, so no gate ever comes near a
ThickGateOx edge and the ThickGateOx space rule never applies inside a row.

Cell edges
----------

Activ keeps 0.105 um from a cell's left and right edges and Metal1 keeps
0.09 um, which is half of Act.b (0.21 um) and half of M1.b (0.18 um) rounded
up to the 5 nm grid. Two cells can then abut without an Activ or Metal1
spacing error between them. The wells, pSD, ThickGateOx and the rails run
through the edges and merge with the neighbour's.

Taps
----

Logic cells contain no well or substrate ties. The tap cell ``gestep_tap``
holds a P+ tie to VSS in the substrate and an N+ tie to VDD in the NWell. The
block flow places it at both ends of every row and runs
``tapcell -distance 14``, which places a tap every 28 um in each row and
staggers the taps of neighbouring rows by 14 um. No diffusion in a row is then
more than about 14 um from a tap of its own row, well inside the 20 um that LU.a
and LU.b allow between P+ Activ in NWell and an NWell tie, and between N+
Activ in the substrate and a substrate tie ("SG13G2 Layout Rules", section
7.2.2).

A tap must also stand alone at a row end. Its ties keep 0.62 um from its left
and right edges, the greater of NW.e1 and NW.f1. The N+ tie then stays inside
the tap's own NWell by NW.e1 when nothing abuts, and the P+ tie keeps NW.f1
from any NWell that a neighbour brings to the shared edge. Top and bottom
ties keep 0.27 um inside the outline (TGO.a), because a lone tap has no
ThickGateOx beyond it. An early tap drawn by hand put a tie 0.10 um from its
bottom edge and broke TGO.a.

The P+ tie runs from y = 0.27 um up to 1.90 um, which is NW.f1 below the NWell
edge at 2.52 um. The N+ tie runs from 3.14 um (NW.e1 above the NWell edge) up
to 4.64 um, the lower of 5.26 - 0.62 (NW.e1 below the NWell top) and
5.04 - 0.27 (TGO.a).

The tap also carries a pSD strip 0.31 um wide (pSD.a) along its left and right
edges beside the p row. A neighbour's P+ Activ may come to 0.105 um from the
shared edge, and its own pSD ends at that edge, so without the strip it would
have only 0.105 um of pSD around it (pSD.c, 0.18 um). With the strip it has
0.415 um. The strip stays 0.31 um from the N+ tie (pSD.d1, 0.03 um).

Level shifter supply
--------------------

The 1.2 V input supply of a level shifter (VDDL) is a Metal2 PIN with USE POWER
on the second Metal2 track of the shifter, x = 0.72 um from its left edge, from
the bottom edge to the top one. It never runs on a shared rail, and shifters
stacked in a column join their VDDL pins by abutment. The input inverter of the
shifter needs a PMOS body at VDDL, so the shifter holds an NWell island at VDDL
at its left end, in the height of the n row, with its own N+ tie. A Via1 on
track 3 and a Metal1 wire join the pin to the tie and to the island device's
source. The island keeps 1.80 um of PWell (NW.b1) to every VDD NWell.

The numbers below are those of ``gestep_ls_wilson_1``, whose island device is
0.74 um wide and 0.45 um long (the placer derives them from the device and the
rule table).

.. list-table::
   :header-rows: 1

   * - item
     - x (um)
     - y (um)
     - reason
   * - VDD NWell strip at the left edge
     - 0 to 0.62
     - 2.52 to 5.26
     - a neighbour's p Activ 0.105 from the edge keeps NW.c1 (0.62); NW.a
   * - VDDL island
     - 2.42 to 5.30
     - 0.52 to 2.50
     - NW.b1 from the strip; NW.e1 around the tie, NW.c1 around the device
   * - N+ tie to VDDL
     - 3.04 to 3.34
     - 1.14 to 1.88
     - Cnt.a + 2 Cnt.c wide, pSD.d1 from the island's pSD
   * - island device Activ
     - 3.55 to 4.68
     - 1.14 to 1.88
     - pSD.c inside pSD; its gate contact on track 5
   * - island pSD
     - 3.37 to 4.86
     - 0.74 to 2.52
     - pSD.c, pSD.i1; it runs up into the row's pSD, as a gap would break pSD.b
   * - n row
     - from 5.92
     -
     - NW.d1 from the island
   * - P+ tie to VSS
     - 1.37 to 1.67
     - 0.27 to 0.57
     - in the PWell left of the island (NW.f1), under the VDDL wire on
       track 3, so that two shifters side by side keep LU.b
   * - NWell bridge
     - 0 to 7.10
     - 4.30 to 5.26
     - joins the strip to the VDD well 1.80 above the island, so the strip is
       no floating well (NW.b1 to another cell's VDD well)
   * - VDD NWell
     - from 7.10
     - 2.52 to 5.26
     - NW.b1 from the island
   * - N+ tie to VDD
     - 7.72 to 8.02
     - 3.14 to 4.64
     - NW.e1 inside the VDD well, as the tap's; pSD leaves it 0.03 (pSD.d1)
   * - p row
     - from 8.23
     -
     - pSD.c past the pSD opening around the tie

The island top (2.50 um) lies below y = 3.02 um, so it also keeps NW.b1 to the
NWell that the flipped row above brings down to y = 4.82 um. The N+ tie to VDD
answers the second review's case R4: two shifters side by side never bound a
VDD well with no tie.

Template numbers
----------------

Values are in um. Rule values are those of the current rule table.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 42

   * - item
     - value
     - rules
     - arithmetic
   * - site width
     - 0.48
     - Mn.a, Mn.b
     - kit Metal2 pitch, 0.20 + 0.21 = 0.41 <= 0.48
   * - Metal1 track pitch
     - 0.42
     - V1.a, V1.c, M1.b, Cnt.a
     - 0.19 + 2 x 0.01 + 0.18 = 0.39 <= 0.42, 0.16 + 0.18 = 0.34 <= 0.42
   * - row height
     - 5.04
     -
     - 12 x 0.42
   * - rail width
     - 0.44
     - M1.a
     - 0.16 <= 0.44, centred on y = 0 and y = 5.04
   * - Metal1 tracks
     - y = k x 0.42
     -
     - k = 0 to 12, rails on 0 and 12
   * - first and last signal track
     - 2 and 10
     - M1.b, V1.a, V1.c
     - track 1: 0.42 - 0.105 - 0.22 = 0.095 < 0.18,
       track 2: 0.84 - 0.105 - 0.22 = 0.515 >= 0.18, last = 12 - 2
   * - gate contact tracks
     - 5 (n), 7 (p), 6 (shared)
     - Cnt.a, Cnt.e
     - see n Activ top and p Activ bottom
   * - Metal2 tracks
     - x = 0.24 + k x 0.48
     -
     - offset 0.48 / 2
   * - n Activ top
     - 1.88
     - Cnt.a, Cnt.e
     - 5 x 0.42 - 0.16 / 2 - 0.14
   * - p Activ bottom
     - 3.16
     - Cnt.a, Cnt.e
     - 7 x 0.42 + 0.16 / 2 + 0.14
   * - NWell top
     - 5.26
     -
     - 5.04 + 0.44 / 2
   * - p Activ top
     - 4.64
     - NW.c1
     - 5.26 - 0.62
   * - n Activ bottom
     - 0.40
     - TGO.a
     - 5.04 - 4.64, and 0.40 >= 0.27
   * - largest row width
     - 1.48
     - Cnt.a, Cnt.c
     - 4.64 - 3.16 = 1.88 - 0.40, >= 0.16 + 2 x 0.07
   * - NWell lower edge
     - 2.52
     - NW.d1, NW.c1
     - 6 x 0.42, 2.52 - 1.88 = 0.64 >= 0.62, 3.16 - 2.52 = 0.64 >= 0.62
   * - pSD lower edge
     - 2.52
     - pSD.j1, pSD.i1
     - 0.64 >= 0.40 on both sides
   * - ThickGateOx
     - whole outline
     - TGO.a
     - 0.40 >= 0.27 below the n row and above the p row
   * - Activ edge keep-out
     - 0.105
     - Act.b
     - 0.21 / 2, rounded up to 5 nm
   * - Metal1 edge keep-out
     - 0.09
     - M1.b
     - 0.18 / 2, rounded up to 5 nm
   * - tap tie side inset
     - 0.62
     - NW.e1, NW.f1
     - greater of 0.62 and 0.62
   * - tap tie end inset
     - 0.27
     - TGO.a
     - 0.27
   * - P+ tie
     - 0.27 to 1.90
     - TGO.a, NW.f1
     - top 2.52 - 0.62
   * - N+ tie
     - 3.14 to 4.64
     - NW.e1, TGO.a
     - 2.52 + 0.62, lower of 5.26 - 0.62 and 5.04 - 0.27
   * - tap pSD strip
     - 0.31
     - pSD.a, pSD.c, pSD.d1
     - 0.31 + 0.105 = 0.415 >= 0.18, 0.62 - 0.31 = 0.31 >= 0.03
   * - tap width
     - 1.92 (4 sites)
     - NW.e1, NW.f1, Cnt.a, Cnt.c, TGO.f, NW.a
     - 0.62 + 0.30 + 0.62 = 1.54, rounded up to whole sites; a lone tap at a
       row end keeps ThickGateOx and NWell at least 0.86 and 0.62 wide
   * - tap distance
     - 14, staggered
     - LU.a, LU.b
     - 28 in each row, so every diffusion is within 14 + 0.62 = 14.62 <= 20
       of a tie
   * - VDDL track
     - x = 0.72
     - NW.b1
     - 0.24 + 0.48
   * - VDDL island top
     - 3.02
     - NW.b1, NW.c1, Cnt.a, Cnt.c, TGO.a
     - 5.04 - 0.22 - 1.80; it still holds a contacted p device with NW.c1
       above and below (3.02 - 1.24 - 0.30 = 1.48 >= 0.27)

The rules are in sections 5.1 (NWell), 5.5 (Activ), 5.7 (ThickGateOxide),
5.10 (pSD), 5.14 (Cont), 5.16 (Metal1), 5.17 (Metal(n=2-5)), 5.19 (Via1) and
7.2.2 (ties) of "SG13G2 Layout Rules".

Checks
------

``template.derive()`` computes every number above from the rule table, and
``template.check()`` fails with the name of each derivation that no longer
holds. ``tests/test_template.py`` recomputes each number from the rule values
in the test itself, without calling the template's helpers. For every check it
also moves the rule one 5 nm step past its limit, where the check must fail by
name, and sets it at the limit, where the template must pass. For example,
NW.d1 at 0.645 um breaks "NW.d1 from n Activ to the NWell edge", and NW.d1 at
0.64 um passes. ``tests/test_rules.py`` regenerates the rule table from the kit
and compares it with the committed one, so a new kit release that moves a
value shows up as a failing test rather than as a DRC error in a cell.
