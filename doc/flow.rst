Flow
====

A cell starts as a table of device sizes in ``sizing/or16.toml``. ``ardom views`` reads
it and writes three views into ``build/``: the schematic (``build/cells``), the layout
(``build/gds``) and the LEF abstract (``build/lef``). The schematic is written from the
sizing table alone. The layout and the LEF are written from one list of shapes, so the
abstract cannot drift from the drawing. ``make update`` copies the fresh schematic and LEF
over the committed ones, and the sign-off command's ``rebuilt`` check fails when the two
differ.

Layout
------

Every number in the layout code is either a rule of the kit's own DRC table, read by name
from ``sg13g2_tech_default.json``, or a value from the sizing table. Layer numbers come from
the kit's KLayout layer properties by the kit's names (``Metal1.pin``,
``prBoundary.boundary``). The row frame holds the slice numbers that the kit's cells use
(rails, ties, NWell, pSD and the two device bands) and checks them against the kit's
``CoreSite`` and rules before it draws.

The footed OR16 is one n-strip for the footer and the network, with the precharge, keeper
and output stage to its right.

.. list-table::
   :header-rows: 1

   * - part
     - how it is drawn
   * - footer and network
     - one strip of fingers of the network's width. D is strapped over the top of the
       strip and F along its bottom, each diffusion contacted at one end only, which
       needs a network at least 0.64 µm wide. The footer shares the strip's left end and
       its source contacts reach the VSS rail.
   * - input pins
     - a poly contact and a Metal1 pad above each network gate, even inputs on the lower
       row and odd ones on the upper row, so that every pad is 0.84 µm wide and holds a
       Metal2 track of its own
   * - clock
     - a poly bar over the footer gates and a Metal1 line over the network to the
       precharge device's contact above the p-band
   * - D
     - a riser right of the network into the precharge device's drain, then a line in
       the gap between the bands to the keeper's drain and the output inverter's gate
   * - output
     - the inverter's X column is the output pin, and the keeper's gate reaches X through
       a poly contact at the n-band's height

Sign-off
--------

``signoff run signoff/ardom.toml`` judges the build. ``signoff/pending`` lists what is not
met or not built, and CI prints it. A planted bug is a patch in ``tests/faults``, which the
sign-off command applies to a copy of the project, rebuilds with ``make views`` and checks.

Notes on the sign-off command
-----------------------------

The area figure of the specification's area rows is the bounding box of the cell's GDS
(``spec/values.csv`` names it so), while ``lvs`` reports the area of the cell outline. For
the footed OR16 the first is 65.3 µm² and the second 54.4 µm² (``make test``). The
difference is the NWell drawn 0.24 µm beyond both sides and 0.39 µm above the outline,
and the VSS rail 0.22 µm below it, which the kit's own cells draw the same way. The
footed row passes either way. The bias cell's row (60 µm² for up to 32 sites) will not,
since 32 sites read about 69.5 µm² by the bounding box.
