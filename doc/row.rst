=============
The seam row
=============


1. Design
=========

Every seam row cell is drawn by ``seam/row.py`` on the ``unithd`` site of sky130_fd_sc_hd, so that
it abuts the kit's cells, taps and fills. A cell is a whole number of 0.46 um sites wide and
2.72 um high. VGND and VPWR run as 0.48 um met1 rails centred on the bottom and top edges, each
over a 0.17 um li1 rail joined to it by an mcon on every site. The n-well spans the upper part of
the row from 1.305 um to 0.19 um past the top edge and 0.19 um past each side, as in the kit's
rows. Row cells hold no taps.

The fixed heights of the row are given in the table below, in um from the VGND edge.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Feature
     - Height
     - Set by
   * - nfet diffusion, bottom
     - 0.37
     - lvtn 0.19 from the edge (half of lvtn.2) and 0.18 around the gate (lvtn.4b)
   * - nsdm band, top
     - 1.015
     - the kit tap's nsdm starts 0.38 higher (nsdm.1)
   * - npc band
     - 0.975 to 1.345 at least
     - the kit's band, widened where a poly contact needs more
   * - n-well, bottom
     - 1.305
     - the kit's rows
   * - psdm band, bottom
     - 1.355
     - the kit's rows
   * - pfet diffusion, top
     - 2.485
     - poly end 0.13 above it (poly.8) and 0.105 from the edge (half of poly.2)


2. Devices
==========

nfet_01v8_lvt templates are placed with their diffusion bottom at 0.37 um, and pfet_01v8 templates
are placed mirrored with their diffusion top at 2.485 um, so that both grow towards the middle of
the row. Their channel length comes from ``tech/devices.toml``. The widths the row allows are given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 45

   * - Device
     - Least W
     - Largest W
     - Limit
   * - nfet_01v8_lvt
     - 0.42
     - 0.52
     - the smallest modelled width, and the nsdm band top less 0.125 um of enclosure (nsd.5a)
   * - pfet_01v8
     - 0.42
     - 1.00
     - the n-well bottom plus 0.18 um of enclosure (difftap.8)

A template draws its diffusion 0.135 um inside its left edge, so that two cells side by side keep
the 0.27 um of difftap.3. Its lvtn encloses every gate by 0.18 um, and the generator refuses a cell
whose lvtn comes closer than 0.19 um to the bottom or either side edge. Two cells then keep their
lvtn 0.38 um apart at any site offset, flipped or not.


3. Pins
=======

Signal pins are on li1, each centred on a point of the li1 track grid (0.23 um plus a multiple of
0.46 um across, 0.17 um plus a multiple of 0.34 um up). A gate is reached through a poly contact
placed as low as licon.14 allows above the nfet. Its li1 pad extends 0.08 um across (li.5) and its
poly pad 0.08 um up (licon.8a), because diffusion straps pass just above and below the pad and the
neighbour's poly comes within 0.105 um of the edge. The LEF is written by Magic with
``lef write -pinonly``, so each LEF pin is the labelled rectangle and the rest of its net is an
obstruction.


4. Checks
=========

The generator checks the lvtn margins, the implant bands and the pin positions when it runs. The
tests under ``tests/`` check the templates against their rule values and the built LEF pins
against the track grid. DRC, LVS, abutment with the kit's cells, the LEF and the comparison with
the kit's cells are judged by ``signoff run signoff/seam.toml``.
