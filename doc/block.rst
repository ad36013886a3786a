The routed block
================

``aon_ctrl`` is a small always-on controller built from the central cells,
placed and routed by OpenROAD and signed off with them: ``signoff run``
judges its DRC and LVS in the ``routed`` check of ``signoff/gestep.toml``.
``make block`` builds it into ``build/block/`` from ``block/``.

.. image:: block.png
   :alt: the routed aon_ctrl block

The picture is ``build/block/aon_ctrl.png`` from the ``make block`` run of the
results below, drawn from the streamed GDS with the kit's layer properties.
The four shifters sit in the bottom two rows at the left, the two Wilsons in
the first column and the two cross-coupled shifters beside them, with the
Metal2 and Metal3 power ring around the core.

Design
------

Four requests from the 1.2 V core each pass through a level shifter that the
RTL instantiates. The sleep request and the wake acknowledge go through
``gestep_ls_wilson_1`` (``u_ls_sleep_req``, ``u_ls_wake_ack``), and the
retention and debug requests through ``gestep_ls_xlatch_1`` (``u_ls_ret_req``,
``u_ls_dbg_force``). We use both kinds because the routed check of ``signoff
run`` wants every row cell of the library in a placed and routed block. The
block also gives the kit's DRC and LVS both shifters abutted in both rows of a
flipped pair, which the layout rules of ``doc/shifters.rst`` ask for. The rest
is 3.3 V combinational logic, and a fixed two-bit identifier gives the tie
cells their job. No output is a plain wire from an input, because the library
has no buffer to drive one.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - ``sleep_req_lv``, ``ret_req_lv``, ``wake_ack_lv``, ``dbg_force_lv``
     - input, 1.2 V
     - core requests, through the shifters, each switching within 3 ns
   * - ``por_n``, ``mode[1:0]``, ``wake_src[3:0]``, ``wake_mask[3:0]``
     - input, 3.3 V
     - always-on inputs
   * - ``pwr_en``, ``iso_en``, ``ret_en``, ``core_rst_n``
     - output
     - power, isolation, retention and reset of the core
   * - ``wake_irq``, ``wake_cause[1:0]``
     - output
     - wake interrupt and its highest source
   * - ``block_id[1:0]``
     - output
     - constant 01, from ``gestep_tie``
   * - ``VDD``, ``VSS``, ``VDDL``
     - supply
     - 3.3 V, ground and the shifters' 1.2 V

Synthesis
---------

``block/synth.ys`` maps the RTL with Yosys. ABC maps to NAND and NOT gates
(``abc -g NAND``) and ``block/cells_map.v`` puts ``gestep_nand2_1`` and
``gestep_inv_1`` in their place, which needs no buffer in the library. An
earlier probe of ABC's Liberty mapper (``abc -liberty``) on our cells stopped
with "ABC failed with status B". On this design with Yosys 0.69 the Liberty
mapper also works, and a review run found the same 20 inverters and 21 NAND2s.
``hilomap`` places one ``gestep_tie`` for each constant bit. The script fails
if any other cell is left. ``block/equiv.ys`` then proves the
netlist equal to the RTL with the cells' Verilog models (``equiv_simple`` and
``equiv_induct``).

Floorplan and routing
---------------------

``block/flow.tcl`` runs OpenROAD with one thread:

* six rows of 140 ``gestep_hv`` sites, with margins of 5.76 um at the sides
  and 5.04 um at the bottom and top for the power ring;
* our own tracks, Metal1 at y = k x 0.42 um and Metal2 at x = 0.24 + k x 0.48
  um as in the row template, on every routing layer; in a probe with the
  flow's platform tracks instead, 35 of 167 Metal2 wires lay on our grid;
* the four shifters FIXED at the left edge in the two bottom rows, which face
  each other (R0 and MX). Each row holds a Wilson with a ``gestep_ls_xlatch_1``
  abutted on its right, so the two Wilsons abut across the flipped pair and so
  do the two cross-coupled shifters. The VDD wells between them need the
  shifters' own N+ ties (second review R4);
* each shifter column holding one cell in both rows, so a column starts where
  the one to its left ends (x = 7.68 um for the Wilsons and 31.68 um for the
  cross-coupled shifters, which are 24.00 um and 28.80 um wide). The flow
  stops if a column mixes cells. The kit's DRC flags NBL.b (nBuLay space
  1.5 um) when the shifters in the two rows of a flipped pair are offset by 15
  to 19 sites. In a probe with the row 1 ``gestep_ls_xlatch_1`` moved 17
  sites right, the routed check failed NBL.b near its left edge;
* ``tapcell -distance 14`` with ``gestep_tap`` as tap and end cap. Every tap
  that would fall on a shifter is dropped, so rows 0 and 1 keep only their end
  caps;
* Metal1 rails on every row, joined at both ends by a ring of Metal2 and
  Metal3 in the margin, with no power via over a cell;
* VDDL: the shifters' Metal2 pins run the full cell height, so each column of
  shifters is one line. A leg under each column's pin (0.72 um from the cell's
  left edge in both shifters, taken from the LEF) carries it to a block pin on
  the bottom edge, and a bar between the core and the ring joins the legs. A
  Metal2 strap over the column, as the plan has it, makes ``check_placement`` fail
  (DPL-0010, blocked layers), because the shifters use Metal2 inside
  (``plan:block:vddl_strap``);
* global and detailed placement, ``gestep_fill_1`` in every gap, global and
  detailed routing on Metal2 to Metal4. The flow fails if detailed routing
  leaves a violation.

``repair_design`` is not run, because it stops with "no buffers found" until a
buffer is drawn (``plan:block:repair_design``). After the flow, ``make block``
streams the GDS with KLayout and our cell GDS merged in (``block/stream.py``),
runs the kit's antenna rules, which must pass, and prints the kit's density
table (``block/density.py``), which fails on a crashed run, a missing layer or
a failed rule that is not a density rule.

Results
-------

From ``make block`` on the committed views, and ``signoff run
signoff/gestep.toml --only routed`` on that run's block.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 78.72 x 40.32 um (3174 um2)
   * - core
     - 67.20 x 30.24 um (2032 um2), 6 rows
   * - cells without fill
     - 1188 um2, 58 % of the core
   * - ``gestep_inv_1``, ``gestep_nand2_1``, ``gestep_tie``
     - 20, 21, 2
   * - ``gestep_ls_wilson_1``, ``gestep_ls_xlatch_1``
     - 2, 2 (532 um2)
   * - ``gestep_tap`` (taps and end caps)
     - 24
   * - ``gestep_fill_1``
     - 349
   * - detailed routing
     - 0 violations
   * - power grid
     - VDD, VSS and VDDL each connected (``check_power_grid``)
   * - antenna rules of the kit
     - pass
   * - ``signoff run --only routed``
     - every row cell used as drawn, LVS 176 devices match, DRC no violation
   * - ``make block`` time
     - 11 s wall, 10 s CPU

The kit's density rules fail, as expected for a block this small with no
fill shapes (``plan:block:density``):

.. list-table::
   :header-rows: 1

   * - layer
     - density
     - rule
   * - Activ
     - 9.43 %
     - 35 to 55 %
   * - GatPoly
     - 5.87 %
     - at least 15 %
   * - Metal1
     - 12.71 %
     - 35 to 60 %
   * - Metal2
     - 8.22 %
     - 35 to 60 %
   * - Metal3
     - 11.48 %
     - 35 to 60 %
   * - Metal4, Metal5
     - 0 %
     - 35 to 60 %
   * - TopMetal1, TopMetal2
     - 0 %
     - 25 to 70 %

Not done yet
------------

Each has its row on the pending list:

* ``repair_design``, until the library has a buffer;
* a second Metal2 track for the input pins of ``gestep_inv_1`` and
  ``gestep_nand2_1``, which each cover one track; the router found an access
  point on every pin of this block;
* the kit's filler generation for the density rules;
* a VDDL strap over the shifter column, which OpenROAD's placement check
  refuses;
* timing and parasitics of the block.
