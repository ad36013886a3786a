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

``ff_3p60V_125C`` (ff, VDDL 1.32 V, VDD 3.6 V, 125 C)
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
     - 5.74
     - 2.60
     - 0.00
     - 8.34
     - 142
     - 106
     - 157
     - 0.67
   * - A rise
     - X rise
     - 9.61
     - 1.58
     - 5.00
     - 16.19
     - 229
     - 127
     - 208
     - 0.61
   * - A rise
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 233
     - 365
     - 0.64
   * - A fall
     - AN rise
     - 3.18
     - 0.96
     - 0.00
     - 4.14
     - 16.8
     - 163
     - 182
     - 0.90
   * - A fall
     - FBN fall
     - 0.00
     - 1.24
     - 0.00
     - 1.24
     - 111
     - 20
     - 170
     - 0.12
   * - A fall
     - MOUT rise
     - 5.74
     - 2.48
     - 0.00
     - 8.21
     - 3.49
     - 4236
     - 703
     - 6.03
   * - A fall
     - X fall
     - 11.64
     - 1.28
     - 5.00
     - 17.92
     - 285
     - 113
     - 271
     - 0.42
   * - A fall
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 4532
     - 1325
     - 3.42

``sf_3p60V_m40C`` (sf, VDDL 1.32 V, VDD 3.6 V, -40 C)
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
     - 5.65
     - 2.69
     - 0.00
     - 8.35
     - 164
     - 92
     - 135
     - 0.68
   * - A rise
     - X rise
     - 9.48
     - 1.54
     - 5.00
     - 16.02
     - 309
     - 93
     - 155
     - 0.60
   * - A rise
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 185
     - 290
     - 0.64
   * - A fall
     - AN rise
     - 2.02
     - 0.92
     - 0.00
     - 2.94
     - 16.9
     - 115
     - 163
     - 0.70
   * - A fall
     - FBN fall
     - 0.00
     - 1.25
     - 0.00
     - 1.25
     - 124
     - 18
     - 160
     - 0.11
   * - A fall
     - MOUT rise
     - 5.65
     - 2.59
     - 0.00
     - 8.24
     - 6.51
     - 2280
     - 610
     - 3.74
   * - A fall
     - X fall
     - 11.54
     - 1.21
     - 5.00
     - 17.75
     - 372
     - 86
     - 197
     - 0.43
   * - A fall
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 2498
     - 1131
     - 2.21

``ss_3p60V_m40C`` (ss, VDDL 1.32 V, VDD 3.6 V, -40 C)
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
     - 5.45
     - 2.68
     - 0.00
     - 8.13
     - 147
     - 100
     - 144
     - 0.69
   * - A rise
     - X rise
     - 9.05
     - 1.52
     - 5.00
     - 15.57
     - 236
     - 119
     - 182
     - 0.65
   * - A rise
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 219
     - 326
     - 0.67
   * - A fall
     - AN rise
     - 1.76
     - 0.92
     - 0.00
     - 2.68
     - 11.2
     - 157
     - 235
     - 0.67
   * - A fall
     - FBN fall
     - 0.00
     - 1.27
     - 0.00
     - 1.27
     - 110
     - 21
     - 204
     - 0.10
   * - A fall
     - MOUT rise
     - 5.45
     - 2.58
     - 0.00
     - 8.04
     - 6.08
     - 2380
     - 829
     - 2.87
   * - A fall
     - X fall
     - 10.97
     - 1.23
     - 5.00
     - 17.20
     - 350
     - 88
     - 204
     - 0.43
   * - A fall
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 2646
     - 1471
     - 1.80

``fs_3p30V_25C`` (fs, VDDL 1.2 V, VDD 3.3 V, 25 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
     - 2.63
     - 0.00
     - 8.22
     - 116
     - 116
     - 166
     - 0.70
   * - A rise
     - X rise
     - 9.19
     - 1.52
     - 5.00
     - 15.71
     - 193
     - 134
     - 215
     - 0.63
   * - A rise
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 251
     - 381
     - 0.66
   * - A fall
     - AN rise
     - 2.51
     - 0.92
     - 0.00
     - 3.43
     - 8.67
     - 237
     - 289
     - 0.82
   * - A fall
     - FBN fall
     - 0.00
     - 1.26
     - 0.00
     - 1.26
     - 95.1
     - 22
     - 231
     - 0.09
   * - A fall
     - MOUT rise
     - 5.58
     - 2.53
     - 0.00
     - 8.11
     - 4.08
     - 3282
     - 1024
     - 3.21
   * - A fall
     - X fall
     - 11.11
     - 1.27
     - 5.00
     - 17.38
     - 306
     - 94
     - 230
     - 0.41
   * - A fall
     - A to X
     - 
     - 
     - 
     - 
     - 
     - 3635
     - 1773
     - 2.05

Stages outside a factor of 2
----------------------------

The estimate takes the current at half swing with every input at its final level, so it misses a
driver that is still moving and a current that changes over the edge. The stages where that shows by
more than a factor of 2 are these.

* FBN fall after A fall at ``typ_3p30V_25C``: the estimate is 0.11 of the ngspice delay.
* MOUT rise after A fall at ``typ_3p30V_25C``: the estimate is 3.60 times the ngspice delay.
* X fall after A fall at ``typ_3p30V_25C``: the estimate is 0.39 of the ngspice delay.
* FBN fall after A fall at ``slow_3p00V_125C``: the estimate is 0.13 of the ngspice delay.
* MOUT rise after A fall at ``slow_3p00V_125C``: the estimate is 3.92 times the ngspice delay.
* X fall after A fall at ``slow_3p00V_125C``: the estimate is 0.33 of the ngspice delay.
* FBN fall after A fall at ``ff_3p60V_125C``: the estimate is 0.12 of the ngspice delay.
* MOUT rise after A fall at ``ff_3p60V_125C``: the estimate is 6.03 times the ngspice delay.
* X fall after A fall at ``ff_3p60V_125C``: the estimate is 0.42 of the ngspice delay.
* FBN fall after A fall at ``sf_3p60V_m40C``: the estimate is 0.11 of the ngspice delay.
* MOUT rise after A fall at ``sf_3p60V_m40C``: the estimate is 3.74 times the ngspice delay.
* X fall after A fall at ``sf_3p60V_m40C``: the estimate is 0.43 of the ngspice delay.
* FBN fall after A fall at ``ss_3p60V_m40C``: the estimate is 0.10 of the ngspice delay.
* MOUT rise after A fall at ``ss_3p60V_m40C``: the estimate is 2.87 times the ngspice delay.
* X fall after A fall at ``ss_3p60V_m40C``: the estimate is 0.43 of the ngspice delay.
* FBN fall after A fall at ``fs_3p30V_25C``: the estimate is 0.09 of the ngspice delay.
* MOUT rise after A fall at ``fs_3p30V_25C``: the estimate is 3.21 times the ngspice delay.
* X fall after A fall at ``fs_3p30V_25C``: the estimate is 0.41 of the ngspice delay.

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
