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
     - 2.62
     - 0.00
     - 8.21
     - 103
     - 131
     - 187
     - 0.70
   * - A rise
     - X rise
     - 9.30
     - 1.53
     - 5.00
     - 15.83
     - 208
     - 125
     - 215
     - 0.58
   * - A rise
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 257
     - 403
     - 0.64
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
     - 2.53
     - 0.00
     - 8.11
     - 4.09
     - 3268
     - 907
     - 3.60
   * - A fall
     - X fall
     - 11.26
     - 1.26
     - 5.00
     - 17.52
     - 289
     - 100
     - 257
     - 0.39
   * - A fall
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 3579
     - 1649
     - 2.17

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
     - 2.58
     - 0.00
     - 7.85
     - 43.5
     - 271
     - 381
     - 0.71
   * - A rise
     - X rise
     - 8.90
     - 1.55
     - 5.00
     - 15.45
     - 121
     - 192
     - 370
     - 0.52
   * - A rise
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 462
     - 752
     - 0.62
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
     - 2.50
     - 0.00
     - 7.78
     - 2.07
     - 5628
     - 1436
     - 3.92
   * - A fall
     - X fall
     - 10.69
     - 1.32
     - 5.00
     - 17.02
     - 168
     - 151
     - 456
     - 0.33
   * - A fall
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 6122
     - 2759
     - 2.22

Stages outside a factor of 3
----------------------------

* FBN fall after A fall at ``typ_3p30V_25C``: the estimate is 0.11 of the ngspice delay. The .op has
  every driving net at its final level, so it misses a driver that is still moving when FBN crosses
  50 %.
* MOUT rise after A fall at ``typ_3p30V_25C``: the estimate is 3.60 times the ngspice delay, so the
  current at half swing is well below its mean over the edge.
* FBN fall after A fall at ``slow_3p00V_125C``: the estimate is 0.13 of the ngspice delay. The .op
  has every driving net at its final level, so it misses a driver that is still moving when FBN
  crosses 50 %.
* MOUT rise after A fall at ``slow_3p00V_125C``: the estimate is 3.92 times the ngspice delay, so
  the current at half swing is well below its mean over the edge.
* X fall after A fall at ``slow_3p00V_125C``: the estimate is 0.33 of the ngspice delay. The .op has
  every driving net at its final level, so it misses a driver that is still moving when X crosses 50
  %.

A stage by hand
---------------

We take X rise after A rise at ``typ_3p30V_25C``. MPK (sg13_hv_pmos, 0.3 um by 6 um, 1.8 um2) has an
oxide of 6.95 nm in the model at tt, so Cox = 3.9 eps0 / tox = 4.97 fF/um2 and Cox W L = 8.95 fF,
where the model gives 6.79 fF with both overlaps at half swing. MNR (sg13_hv_nmos, 0.3 um by 1 um,
0.3 um2) has an oxide of 7.43 nm in the model at tt, so Cox = 3.9 eps0 / tox = 4.65 fF/um2 and Cox W
L = 1.4 fF, where the model gives 1.32 fF with both overlaps at half swing. MPR (sg13_hv_pmos, 0.3
um by 1 um, 0.3 um2) has an oxide of 6.95 nm in the model at tt, so Cox = 3.9 eps0 / tox = 4.97
fF/um2 and Cox W L = 1.49 fF, where the model gives 1.19 fF with both overlaps at half swing. The
drains and sources of MNO and MPO add 1.53 fF of junction, overlap and channel charge from the
model, and the load is 5.00 fF. By hand, Ctotal is therefore 18.37 fF against 15.83 fF from the
model. The .op with X held at 1.65 V gives I = 208 uA, so TP = 18.37 fF x 1.65 V / 208 uA = 145 ps.
The table gives 125 ps, and ngspice 215 ps for the same rise of X.
