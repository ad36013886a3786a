PCells
======

The layout scripts in ``layout/`` build every cell from four PCells of the
KLayout library ``gestep`` (``gestep/pcells``) and add the wires and pins by
hand. The PCells take their geometry from the rule table through the row
template, and every length and position is in um, with the origin at the lower
left corner of the cell.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - PCell
     - draws
     - parameters
   * - ``HvStack``
     - one Activ strip of hv devices of one type, with its gates and contact
       columns, in the n or the p row
     - ``kind``, ``w``, ``l``, ``gates``, ``contacts``, ``left``, ``right``,
       ``low``
   * - ``ContactRow``
     - a contact on a gate with its poly and Metal1 pads, or a contact column
       on Activ
     - ``on``, ``x``, ``y0``, ``y1`` (on Activ only), ``l`` (on poly only)
   * - ``TapStrip``
     - an N+ or P+ tie with its contacts and the Metal1 to its rail
     - ``kind``, ``x0``, ``y0``, ``x1``, ``y1``, ``rail``
   * - ``Frame``
     - the outline, ThickGateOx, NWell, pSD and the rails of a cell
     - ``sites``, ``psd``, ``well_left``, ``bridge``, ``psd_gap``

Refused parameters
------------------

Each PCell checks its parameters before it draws and refuses a bad one with a
message that names the parameter and the range it may take, for example::

    HvStack w = 0.1 um: from 0.3 um to 1.48 um, the contact (Cnt.a) plus its Activ enclosure (Cnt.c) on each side, up to the height of an Activ row

It refuses a kind that is not n or p, a width, length or position outside the
rules that the message cites, a position off the 5 nm grid, a list of x that
does not parse, is not in increasing x or leaves the Activ between ``left``
and ``right``, a Frame of less than one site, and a parameter of the wrong type.
In KLayout the PCell editor shows the message, and a cell placed anyway holds
no shapes, only the message as a text on KLayout's error layer.
``CellBuilder.place`` runs the same check first, so a layout script with a bad
call stops with a ``GestepError`` before it draws anything.
