The tumo tool
=============

``tumo`` is one C++17 program, built with CMake into ``build/tool/tumo``. It
draws devices and cells on the kit's layers and writes GDS, Magic and LEF
views. Placement, threshold flavours, characterisation and the chain study
come with later work.

Every command fails with a message on standard error and a non-zero exit on
a missing or garbled input, and then writes nothing. A file is written under
a neighbouring name and renamed into place, so no partial view is left.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - reads
     - writes
   * - ``tumo pcell fet --type T --w W --l L [--nf N] [--out F]``
     - parameters in um
     - one device, as GDS or Magic by the ending of ``F``, else ``build/NAME.gds``
   * - ``tumo pcell via --from L1 --to L2 [--cuts RxC] [--out F]``
     - two routing layers from li1 to met4
     - a stack of cut arrays, centred on the origin
   * - ``tumo draw cells/C.cell [--build DIR]``
     - the cell source and its schematic
     - ``DIR/gds/C.gds``, ``DIR/mag/C.mag`` and ``DIR/lef/C.lef``

The device types are nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt and
pfet_01v8_lvt. A device is refused when the kit's models do not cover it:
W below 0.42 um, L below 0.15 um (0.35 um for pfet_01v8_lvt) or above
20.2 um, W or L off the 5 nm grid, or fewer than one finger.

A device has its fingers on one diffusion, a contact column on every source
and drain, one poly contact per finger on a bar above the diffusion, its
implant, its threshold marker and, for a PMOS, its n-well. A via stack
covers each cut array with the kit's enclosures, the larger one along x.

Devices drawn alone are not signed off, because signoff judges the cells
of the library and a lone device has no row, tap or schematic of its own
there. What stands in is the geometry tests, which read every device's W, L,
finger count and cut count back from its GDS, and tu_iso0_1, whose devices
come from the same diffusion-strip code and which passes signoff's drc and
lvs.

Layers and views
----------------

Shapes are integer nanometres on the 5 nm grid, on the kit's layers by name
and purpose (li1.drawing is 67/20), with the numbers of the kit's KLayout
layer properties. The GDS writer writes 1 nm database units. The Magic writer
writes the sky130A technology's own types and passes the implants, the
threshold markers, npc and areaid.standardc as mask hints, so that the GDS
that Magic writes from the ``.mag`` equals tumo's own GDS. The geometry tests
compare the two layer by layer.

The row template
----------------

Every cell is 2.72 um high and a whole number of 0.46 um unithd sites wide.

.. list-table::
   :header-rows: 1

   * - layer
     - shape
   * - met1
     - VGND rail at y = 0 and VPWR rail at y = 2.72, 0.48 um wide, full width, as the VGND and VPWR pins
   * - li1 and mcon
     - 0.17 um rails under the met1 rails, with an mcon on each 0.46 um track
   * - nwell
     - y from 1.305 to 2.91 um, 0.19 um past both sides
   * - nsdm, psdm
     - y from −0.19 to 1.015 um and from 1.355 to 2.91 um, full width
   * - hvtp
     - y from 1.25 to 2.72 um over the p row, full width, where the cell has an hvt PMOS
   * - diff
     - n+ diffusion from 0.235 um above the VGND edge, at least 0.135 um from the sides
   * - areaid.standardc, prBoundary
     - the cell's boundary

Around a standard-threshold PMOS the hvtp marker opens from below and keeps a
bridge of 0.38 um under the cell's top edge, so it meets the row above along
the whole edge. Such a device therefore sits lower in the p row, with its
diffusion ending at 2.16 um or below. A poly contact's npc opening that comes
within 0.27 um of a side runs to it, and must then span 0.975 to 1.345 um,
the band that the kit's cells use at their sides.

The cell source
---------------

A ``.cell`` file is TOML. It names the schematic, places its devices and
gives the routes and pins. Coordinates are in um from the cell's lower left
corner.

.. list-table::
   :header-rows: 1

   * - table
     - keys
     - meaning
   * - top level
     - ``schematic``, ``sites``
     - the schematic, relative to the ``.cell`` file, and the width in sites
   * - ``[[strip]]``
     - ``row``, ``devices``, ``x``, ``left``, ``edges``
     - devices on one diffusion, left to right, with each gate's left edge; ``left`` names the net at the left end where the order alone leaves a choice; ``edges`` gives each device's rail-side diffusion edge (0.235 um in the n row and 2.485 um in the p row by default)
   * - ``[[gate]]``
     - ``devices``, ``contact``, ``jog``, ``li``
     - joins an n and a p gate with poly, stepping at ``jog`` when they are offset, and places a poly contact at ``contact`` with its li1 overlap along y, or along x with ``li = "x"``
   * - ``[[shape]]``
     - ``net``, ``layer``, ``rect``
     - a rectangle
   * - ``[[wire]]``
     - ``net``, ``layer``, ``points``, ``width``
     - a path along x and y, at the layer's minimum width unless given
   * - ``[[via]]``
     - ``net``, ``from``, ``to``, ``at``, ``cuts``
     - a via stack centred at ``at``
   * - ``[[pin]]``
     - ``name``, ``rect``, ``layer``, ``direction``
     - a signal pin, on li1 unless given

The drawer checks the source against the schematic. Every device is placed
once, in the row of its type, neighbours on a strip share a terminal, gates
keep the kit's spacings, and every port has a pin. A shared source or drain
that joins only its two devices gets no contact. A contact on VPWR or VGND is
strapped to its rail in li1. The supply pins VPWR, VGND, VPB and VNB come from
the row template.
