Level shifters
==============

None of the three shifters is drawn yet. This page holds the requirements that
the drawn cells and their benches must meet, so that each one is built against
them. Every item here has a row on the pending list until its cell exists.

All three shifters take A from the 1.2 V domain (VDDL) and drive X in the
3.3 V domain (VDD), with X = A. Their ports are A, X, VDDL, VDD and VSS.

.. list-table::
   :header-rows: 1

   * - cell
     - topology
   * - ``gestep_ls_xlatch_1``
     - input inverter on VDDL, two hv pull-downs, cross-coupled hv PMOS pair,
       output inverter on VDD (the baseline)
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
