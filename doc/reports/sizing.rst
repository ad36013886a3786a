Stage delays of gestep_ls_wilson_1
==================================

We size gestep_ls_wilson_1 stage by stage. The ``*.STAGE`` lines of ``gestep_ls_wilson_1.cdl`` list
the nets that each input edge switches, in order, and every stage's delay is estimated from the
kit's hv models on the schematic as

.. math::

   T_P = C_{total} \cdot \frac{V_{swing}}{2} \Big/ I

which is the time that a constant current I takes to move the stage's net from one rail to 50 % of
its swing. The estimate is a first cut for choosing device sizes and is never a pass mark.

.. list-table::
   :header-rows: 1

   * - edge
     - stages
   * - A rise
     - MOUT fall, X rise
   * - A fall
     - AN rise, FBN fall, MOUT rise, X fall

Method
------

The swing of a net is the supply that the channels of its stage reach, which is VDDL for a net
driven from the input domain and VDD for the others. I is the current through a voltage source that
holds the stage's net at half its swing in an ngspice ``.op`` of the whole schematic, with the
inputs at their level after the edge and every other net free, so the mirror and any keeper fight
are included. A stage with less than 0.1 uA toward its edge stops the run.

Ctotal is read from the same ``.op``, as the operating-point capacitances of the PSP instances that
ngspice loads through OSDI. A device with its gate on the net adds ``cgg`` and both overlaps
(``cgsol`` and ``cgdol``). A drain or source on the net adds its junction (``cjd`` or ``cjs``), its
overlap and its own intrinsic term. Where a gate and a drain share the net, the cross terms between
them are subtracted. Every other net is held for this sum, so the Miller gain of a gate-drain
overlap is not included. The output carries 5 fF.

The ngspice delay comes from one transient of the same schematic at the same corner, with
``method=gear``, the input ramped over 50 ps from 0 to VDDL, one edge every 20 ns and 5 fF on the
output. Each stage's delay runs from the 50 % crossing of the previous net (the input for the first
stage) to that of its own net. The last row of each edge sets the whole delay from the input to the
output against the sum of the stage estimates.

Results
-------

These figures come from ``python -m gestep sizing ls_wilson_1``, which ran its decks under
``build/sizing/``.

``typ_3p30V_25C`` (tt, VDDL 1.2 V, VDD 3.3 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - edge
     - stage
     - gates (fF)
     - drains and sources (fF)
     - load (fF)
     - Ctotal (fF)
     - I (uA)
     - estimate (ps)
     - ngspice (ps)
     - ratio
   * - A rise
     - MOUT fall
     - 5.58
     - 2.56
     - 0.00
     - 8.14
     - 166
     - 81
     - 109
     - 0.74
   * - A rise
     - X rise
     - 7.06
     - 1.53
     - 5.00
     - 13.59
     - 208
     - 108
     - 167
     - 0.65
   * - A rise
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 189
     - 276
     - 0.68
   * - A fall
     - AN rise
     - 2.18
     - 0.92
     - 0.00
     - 3.11
     - 9.99
     - 187
     - 249
     - 0.75
   * - A fall
     - FBN fall
     - 0.00
     - 1.26
     - 0.00
     - 1.26
     - 83.7
     - 25
     - 236
     - 0.11
   * - A fall
     - MOUT rise
     - 5.58
     - 2.47
     - 0.00
     - 8.05
     - 6.18
     - 2150
     - 882
     - 2.44
   * - A fall
     - X fall
     - 8.37
     - 1.26
     - 5.00
     - 14.63
     - 289
     - 83
     - 222
     - 0.38
   * - A fall
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 2445
     - 1590
     - 1.54

``slow_3p00V_125C`` (ss, VDDL 1.08 V, VDD 3 V, 125 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - edge
     - stage
     - gates (fF)
     - drains and sources (fF)
     - load (fF)
     - Ctotal (fF)
     - I (uA)
     - estimate (ps)
     - ngspice (ps)
     - ratio
   * - A rise
     - MOUT fall
     - 5.28
     - 2.55
     - 0.00
     - 7.83
     - 65.5
     - 179
     - 228
     - 0.79
   * - A rise
     - X rise
     - 6.75
     - 1.55
     - 5.00
     - 13.30
     - 121
     - 165
     - 286
     - 0.58
   * - A rise
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 344
     - 514
     - 0.67
   * - A fall
     - AN rise
     - 1.89
     - 0.97
     - 0.00
     - 2.86
     - 5.45
     - 284
     - 404
     - 0.70
   * - A fall
     - FBN fall
     - 0.00
     - 1.31
     - 0.00
     - 1.31
     - 33.5
     - 59
     - 463
     - 0.13
   * - A fall
     - MOUT rise
     - 5.28
     - 2.48
     - 0.00
     - 7.76
     - 3.12
     - 3727
     - 1402
     - 2.66
   * - A fall
     - X fall
     - 7.95
     - 1.32
     - 5.00
     - 14.27
     - 168
     - 127
     - 403
     - 0.32
   * - A fall
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 4196
     - 2673
     - 1.57

Stages outside a factor of 3
----------------------------

* FBN fall after A fall at ``typ_3p30V_25C``: the estimate is 0.11 of the ngspice delay. The .op has
  every driving net at its final level, so it misses a driver that is still moving when FBN crosses
  50 %.
* FBN fall after A fall at ``slow_3p00V_125C``: the estimate is 0.13 of the ngspice delay. The .op
  has every driving net at its final level, so it misses a driver that is still moving when FBN
  crosses 50 %.
* X fall after A fall at ``slow_3p00V_125C``: the estimate is 0.32 of the ngspice delay. The .op has
  every driving net at its final level, so it misses a driver that is still moving when X crosses 50
  %.

A stage by hand
---------------

We take X rise after A rise at ``typ_3p30V_25C``. MPK (sg13_hv_pmos, 0.3 um by 4 um, 1.2 um2) has an
oxide of 6.95 nm in the model at tt, so Cox = 3.9 eps0 / tox = 4.97 fF/um2 and Cox W L = 5.97 fF,
where the model gives 4.55 fF with both overlaps at half swing. MNR (sg13_hv_nmos, 0.3 um by 1 um,
0.3 um2) has an oxide of 7.43 nm in the model at tt, so Cox = 3.9 eps0 / tox = 4.65 fF/um2 and Cox W
L = 1.4 fF, where the model gives 1.32 fF with both overlaps at half swing. MPR (sg13_hv_pmos, 0.3
um by 1 um, 0.3 um2) has an oxide of 6.95 nm in the model at tt, so Cox = 3.9 eps0 / tox = 4.97
fF/um2 and Cox W L = 1.49 fF, where the model gives 1.19 fF with both overlaps at half swing. The
drains and sources of MNO and MPO add 1.53 fF of junction, overlap and channel charge from the
model, and the load is 5.00 fF. By hand, Ctotal is therefore 15.39 fF against 13.59 fF from the
model. The .op with X held at 1.65 V gives I = 208 uA, so TP = 15.39 fF x 1.65 V / 208 uA = 122 ps.
The table gives 108 ps, and ngspice 167 ps for the same rise of X.
