The tumo tool
=============

``tumo`` is one C++17 program, built with CMake into ``build/tool/tumo``. It
draws devices and cells on the kit's layers and writes GDS, Magic and LEF
views, and it characterises the extracted cells into Liberty and Verilog
timing. Placement, threshold flavours and the chain study come with later
work.

Every command fails with a message on standard error and a non-zero exit on
a missing or garbled input, and then writes nothing. A file is written under
a neighbouring name and renamed into place, so no partial view is left.
``tumo pcell --out`` and ``tumo char`` write into folders that exist and
refuse a missing one, while ``tumo draw`` makes gds/, mag/ and lef/ under its
build folder.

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
   * - ``tumo pcell tap --type n|p [--cuts RxC] [--out F]``
     - the tap's type and its licon1 array, rows by columns
     - a contacted tap with its lower left corner at the origin
   * - ``tumo draw cells/C.cell [--build DIR]``
     - the cell source and its schematic
     - ``DIR/gds/C.gds``, ``DIR/mag/C.mag`` and ``DIR/lef/C.lef``
   * - ``tumo char C... --corners K,... --lib F [--verilog DIR] [-j N]``
     - each cell's source, Verilog model and extracted netlist, and the corners of the specification
     - one Liberty file for each corner, and each model with its specify block in ``DIR``, into folders that exist

The device types are nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt and
pfet_01v8_lvt. A device is refused when the kit's models do not cover it:
W below 0.42 um, L below 0.15 um (0.35 um for pfet_01v8_lvt) or above
20.2 um, W or L off the 5 nm grid, or fewer than one finger.

A device has its fingers on one diffusion, a contact column on every source
and drain, one poly contact per finger on a bar above the diffusion, its
implant, its threshold marker and, for a PMOS, its n-well. A via stack
covers each cut array with the kit's enclosures, the larger one along x.
A tap holds its licon1 array on the tap layer, with li1 over the cuts and
its implant around it. The tap encloses the cuts by 0.12 um along x and
0.04 um along y. An n tap is n+ under nsdm and ties an n-well, and one drawn
alone sits in an n-well at least 0.84 um wide. A p tap is p+ under psdm and
ties the substrate.

Devices drawn alone are not signed off, because signoff judges the cells
of the library and a lone device has no row, tap or schematic of its own
there. What stands in is the geometry tests, which read every device's W, L,
finger count and cut count back from its GDS, and the two cells, whose
devices come from the same diffusion-strip code and which pass signoff's drc
and lvs. The n-tap in the island of tu_lsup_1 comes from the tap code of
``tumo pcell tap``.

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

The two-row template
--------------------

A cell with a VDDL supply is two rows high, 5.44 um, on the kit's site
unithddbl. Its LEF states SYMMETRY X Y, so it takes the orientation of its
pair of rows and may be mirrored side to side.

.. list-table::
   :header-rows: 1

   * - layer
     - shape
   * - met1
     - VGND rails at y = 0 and 5.44 and the VPWR rail at y = 2.72, 0.48 um wide, full width. VGND is one pin in two pieces that the rows join
   * - nwell
     - the VPWR band from ``band`` to 4.135 um, 0.19 um past both sides, as VPB, and the VDDL island
   * - nsdm, psdm
     - nsdm from −0.19 to 2.53 um in the lower row, cut away over the island's p+ diffusion, psdm from 2.53 to 4.085 um, nsdm from 4.425 um up. Under an upper n+ diffusion that starts below 4.55 um the nsdm reaches down with it
   * - hvtp
     - from 2.72 to 4.19 um over the band, opened from below around a standard-threshold PMOS
   * - lvtn
     - 0.18 um around each lvt gate, 0.19 um clear of every edge of the cell, and 0.415 um from any other gate beside it in the source-drain direction (lvtn.3b)
   * - tap
     - the island's n-tap, from ``tumo pcell tap``, on VDDL
   * - met2
     - the VDDL pin, a segment on a met2 track at x = 0.23 + 0.46 k um, clear of the top and bottom edges

Devices lie in four rows. The lower row holds NMOS from 0.235 um up to
0.34 um below the band. The island holds the VDDL PMOS with their body on
VDDL. The band holds the VPWR PMOS from 0.18 um above its bottom edge. The
upper row holds NMOS down from 5.205 um to 0.34 um above the band.

The drawer refuses an island or band that breaks the two-row rules, naming
the rule.

.. list-table::
   :header-rows: 1

   * - item
     - rule
     - because
   * - island bottom
     - at least 0.635 um
     - a flipped VDDL cell below puts its island as close to the shared VGND rail (nwell.2a)
   * - island sides
     - at least 1.46 um from each side of the cell
     - 1.27 um plus the 0.19 um of a neighbour's n-well (nwell.2a)
   * - island size
     - at least 0.84 um both ways
     - nwell.1
   * - band bottom
     - at least 1.27 um above the island's top
     - nwell.2a
   * - band height
     - at least 0.84 um
     - nwell.1
   * - n+ diffusion
     - 0.34 um from the island, and above 0.965 um at least 0.53 um from the sides
     - difftap.9, against the island and a neighbour's n-well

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
     - ``schematic``, ``sites``, ``rows``
     - the schematic, relative to the ``.cell`` file, the width in sites, and 1 or 2 rows
   * - ``[island]``
     - ``rect``, ``band``, ``tap``, ``tap_cuts``, ``supply``
     - in a two-row cell, the VDDL island, the bottom of the VPWR band, the lower left corner of the island's n-tap and its cuts, and the VDDL segment on met2
   * - ``[[strip]]``
     - ``row``, ``devices``, ``x``, ``left``, ``edges``
     - devices on one diffusion of the row ``n`` or ``p``, or in a two-row cell ``lower``, ``island``, ``band`` or ``upper``, left to right, with each gate's left edge; ``left`` names the net at the left end where the order alone leaves a choice; ``edges`` gives each device's rail-side diffusion edge (0.235 um in the n row and 2.485 um in the p row by default)
   * - ``[[gate]]``
     - ``devices``, ``contact`` or ``contacts``, ``jog``, ``li``
     - joins the gates of two rows with poly, stepping at ``jog`` when they are offset, and places a poly contact at each of ``contacts`` with its li1 overlap along y, or along x with ``li = "x"``. A contact beyond the column's ends is reached by extending the gate's poly
   * - ``[[contact]]``
     - ``net``, ``at``, ``li``
     - a poly contact on poly that the source draws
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
     - ``name``, ``rect``, ``layer``, ``direction``, ``supply``, ``function``, ``enable``
     - a signal pin, on li1 unless given. ``supply`` is VPWR or VDDL, the rail whose levels the pin takes. An output's ``function`` is written as in Liberty, and ``enable = true`` marks the isolation enable

The drawer checks the source against the schematic. Every device is placed
once, in the row of its type, neighbours on a strip share a terminal, gates
keep the kit's spacings, and every port has a pin. A shared source or drain
that joins only its two devices gets no contact. A contact on VPWR or VGND is
strapped to its rail in li1. The supply pins VPWR, VGND, VPB and VNB come from
the row template, and VDDL from the island.

``tumo char`` is described in the characterisation page.

Exit status
-----------

.. list-table::
   :header-rows: 1

   * - status
     - meaning
   * - 0
     - the command did its work, or printed its help for ``--help``
   * - 1
     - an input was refused or a run failed, and nothing was written
   * - 2
     - the command line could not be read: an unknown command or option, a missing or surplus argument, or a value that is not a number

Every message begins with ``tumo:``. An unknown command is named together
with the commands that its place takes, as in
``tumo: unknown command 'nosuch' (tumo takes pcell, draw or char)``, and a
command given without one of its own, such as ``tumo pcell`` alone, gets
``no command given (tumo pcell takes fet, via or tap)``.
