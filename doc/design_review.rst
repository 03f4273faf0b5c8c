Design review
=============

This table keeps every failing case that a review of the plan has raised,
with its severity, the fix that the plan took and the test or run that covers
it. Rows R1 to R10 come from the design review of the plan. Rows S1 to S4 come
from a second review of the plan, whose cases were found by reading the plan
without simulation and carry no grade of their own, so their severities are
the project's. Rows R11 and T1 to T5 come from the review of the two-row
plan. Rows D1 to D3 come from laying out tu_iso0_1, and rows D4 to D8 from
tu_lsup_1. A row stays open until the part it concerns is built and the test
it names runs. The status is that of the landing that brings the two-row
template and tu_lsup_1.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 20 15

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - status
   * - R1
     - Two VDDL islands that face each other across a shared VGND rail, such
       as tu_lsup_1 under tu_lsiso0_1, break nwell.2a or nwell.1 at every
       offset except an exact overlap.
     - high
     - VDDL cells are placed in unflipped rows only. Their LEF states
       SYMMETRY Y and the block places them as fixed instances. An abutment
       failure that comes only from islands facing across VGND in an
       orientation the LEF forbids is a 'tool:' row with its place and rule.
     - The routed block with VDDL cells in neighbouring unflipped rows, and
       the abutment check.
     - Superseded by the two-row rules of S2. Islands facing across a VGND
       rail are at least 1.27 um apart in any orientation, and the LEF of
       tu_lsup_1 states SYMMETRY X Y.
   * - R2
     - An island that starts at y = −0.035 um is 0.20 um from the n+
       diffusion of a flipped kit cell below, inside diff/tap.9. The KLayout
       deck has no such rule, so only Magic sees it.
     - high
     - The island starts at y = 0.105 um or higher, and every tumo cell keeps
       its n+ diffusion at least 0.235 um from the VGND edge.
     - Magic's full rules in the drc and abutment checks, and on the routed
       block.
     - Superseded by the two-row rules of S2. The island of tu_lsup_1 starts
       at 0.635 um, and every n+ diffusion of both cells starts at 0.235 um or
       higher. The drc and abutment checks pass on both cells.
   * - R3
     - A VDDL cell cuts the row's VPWR n-well, so the cells between two
       shifters sit on a well with no tap (nwell.4). A strip of n-well over
       the island does not fit in the row height.
     - high
     - Each VPWR n-well piece of a VDDL cell carries its own VPWR n-tap, and
       the island carries a VDDL n-tap. The taps inside the cells are listed
       in signoff/pending.
     - The abutment check, and Magic's nwell.4 on the routed block.
     - Superseded by the two-row rules of S2. The VPWR band runs across the
       whole width and meets the neighbours' wells, so tu_lsup_1 has no VPWR
       tap. The island's VDDL n-tap is the only tap in the cell.
   * - R4
     - The narrowed pull-down was to fail at sf_lo, but this kit's sf section
       has the fast NMOS, so the pull-down fails at fs_lo first.
     - high
     - The fault is planted to fail at fs_lo only, as described under
       `Names of the skew corners`_.
     - The ``[[fault]]`` entry on lsup_1_flip, and a pull-down width sweep at
       sf_lo and fs_lo, at −40 and 100 °C, kept in tests/cases.
     - Fixed. The fault lsup_1_pulldown_narrow narrows the five fingers of
       Xdown_q_b to 0.42 um, which does not flip at fs_lo and −40 °C while
       sf_lo still flips in 0.586 ns. The sweep is in tests/cases/lsup_1_sizing.
   * - R5
     - A cross-coupled shifter wide enough to flip at sf_lo with VDDL at
       1.00 V missed the first delay, leakage and area figures together,
       before any wiring.
     - high
     - The delay rows were raised, and the shifter area rows allow 0.8 of the
       kit's double-height shifter, with half as the target. Each shifter is
       sized in schematic at all five corners before layout. The lowest VDDL
       stays 1.00 V.
     - The lsup_1 rows on the extracted netlist, and the sizing sweep in
       tests/cases.
     - Fixed for tu_lsup_1. Its rows pass on the extracted netlist with lvt
       on Xin_p and Xdown_q. The delay row reads 580.0 ps against 600 ps,
       see D7.
   * - R6
     - With hvt only on devices that never switch, a shifter keeps svt
       pull-ups that leak nanoamps at ff_100, and tu_iso0_2 with hvt at
       L = 0.15 um still drew more than its sleep limit.
     - medium
     - Every PMOS that is off in sleep is hvt, even on a timed edge, and lvt
       never goes on a device that is off in sleep. Channel length may grow.
       Shifter sleep rows are read with A parked at 0, and the isolation sleep
       limits scale with drive.
     - Every sleep row, and a flavour test that refuses lvt on a device that
       is off in sleep.
     - Partly covered. tu_iso0_1 has pfet_01v8_hvt on every PMOS that is off
       with ISO = 1, and iso0_1_sleep runs in the spec check. The flavour test
       comes with ``tumo flavour`` and is open.
   * - R7
     - With mismatch read at tt, a shifter that fails fs_lo nominally flipped
       in every sample, so the mismatch row could not fail.
     - medium
     - The mismatch rows run at sf_lo and fs_lo. CI runs few samples, and
       ``make mc`` runs 300.
     - The mismatch row fails on the planted copy with the narrowed
       pull-down.
     - Fixed. lsup_1_flip_mc runs 10 samples at sf_lo and fs_lo, and the
       fault entry lsup_1_pulldown_narrow_mc expects it to fail on the
       narrowed copy.
   * - R8
     - With VDDL at 0 V and A at 0, a shifter's latch has two operating
       points. ``.op`` finds the symmetric one, which draws more than the
       state that a power-down settles in.
     - medium
     - Benches set both latch states with ``.nodeset`` and report the larger
       current. ``tumo flavour`` treats a node that nothing drives as X. The
       shift-plus-clamp cells drive their latch from ISO.
     - lsiso0_1_sleep in both latch states, and a flavour test on a latch
       with VDDL at 0 V.
     - Open. tu_lsiso0_1 and ``tumo flavour`` are not built yet. As
       planned the test cannot fail, because tu_lsiso0_1 drives its latch
       from ISO and so has one operating point in sleep. A shifter bench
       with VDDL at 0 V, such as the lsup_1 sleep bench run in that state,
       is the case that shows two.
   * - R9
     - Each ngspice process spends 5 to 7 s loading the models, so one
       process per point puts the first release's characterisation far over
       the CI time on two cores.
     - medium
     - One process per cell and corner, a 5 by 5 grid with points added at
       bends, fewer mismatch samples in CI, stage times printed, and a budget
       for the whole library.
     - .ci/run prints each stage's time on every landing.
     - Partly covered. The stage times are printed. The characterisation
       budget is open.
   * - R10
     - A device is widened and Liberty rebuilt while cells/C.v keeps its old
       delays, and the liberty check still accepts it.
     - low
     - ``tumo char`` writes build/verilog/C.v, and rebuilt compares it with
       cells/C.v.
     - A deliberate-bug patch in tests/faults that widens the output device
       and leaves C.v alone, which must fail rebuilt.
     - Open until ``tumo char`` writes the specify block.
   * - S1
     - An isolation cell built as NOR2(!A, ISO) conducts through the inverter
       on A when ISO = 1 and the unpowered A floats near mid-rail. Logic and a
       sleep row read only at A = 0 and A = VPWR both pass.
     - high
     - In every isolation cell, ISO = 1 cuts every supply path through a
       device gated by A. tu_iso0_1 is a NAND2 of A and !ISO followed by an
       inverter. With ISO = 1 its NMOS gated by A is in series with an off
       NMOS, and its PMOS gated by A has VPWR on both sides.
     - The spec row iso0_1_float, which sweeps A from 0 to VPWR with ISO = 1
       at ff_100 and holds the largest VPWR current to the sleep limit of
       500 pA.
     - Fixed in tu_iso0_1, where iso0_1_float reads 220.0 pA on the
       extracted netlist in the signoff run of this landing. Open for the
       isolation cells not built yet.
   * - S2
     - The taps inside VDDL cells and the abutment failure of islands facing
       across VGND in flipped rows are pending rows that no finished
       single-row cell can clear, so no release could be cut.
     - high
     - Every VDDL cell is two rows high with rails VGND, VPWR and VGND on
       the site unithddbl. The island lies in the lower row 0.635 um above
       the VGND edge and 1.46 um from the sides, and the VPWR band starts
       1.27 um above it across the whole width. The drawer refuses an island
       or band that breaks these rules.
     - The abutment check on tu_lsup_1, which lays it beside itself and
       beside kit cells stacked two high, and the island tests in
       tests/unit/double_row_test.cpp.
     - Fixed. drc and abutment pass on tu_lsup_1. The flipped pair is T3.
   * - S3
     - Liberty relates every shifter input to VDDL and logic drives A of
       every VDDL cell from VDDL, yet A of tu_lsdn_1 and every ISO are on
       VPWR. tu_lsdn_1 would be characterised with the wrong input swing and
       threshold.
     - high
     - The cell table gives each pin's supply, and related_power_pin,
       input_voltage_range, bench levels and thresholds follow it. A of
       tu_lsdn_1 and every ISO are on VPWR, and X of tu_lsdn_1 is on VDDL.
     - The lsup_1 benches and logic levels. Liberty waits for ``tumo char``.
     - Partly covered. The lsup_1 benches drive A at VDDL levels and time it
       at half of VDDL, X at half of VPWR, and signoff/tumo.toml gives
       tu_lsup_1 levels for A only. Liberty is open on signoff/pending as
       review:S3.
   * - S4
     - The block flow buffers ports and repairs nets with kit buffers on
       VPWR, so a VDDL input can reach a shifter at VPWR level, or the output
       of tu_lsdn_1 can reach a VDDL port through a VPWR buffer. LVS, DRC and
       logic still pass.
     - high
     - VDDL ports are not buffered, and every VDDL-level net is dont_touch.
     - A test, written with the block, that each VDDL-level net in the routed
       netlist joins only its port and VDDL-side shifter pins.
     - Open. The block is not built yet.

   * - D1
     - A standard-threshold PMOS at the top of the p row leaves the hvtp
       marker open at the cell's top edge. The flipped row above then meets
       it in necks narrower than 0.38 um at some offsets, which the abutment
       check of tu_iso0_1's first layout reported as hvtp.1.
     - high
     - The marker covers the p half of the row and opens only from below
       around a standard-threshold gate, keeping a 0.38 um bridge at the top
       edge. The drawer refuses a standard-threshold PMOS whose diffusion
       ends above 2.16 um, so such devices sit lower in the p row.
     - The abutment check on tu_iso0_1, and the drawer's refusal, which the
       planted fault iso0_1_off_pmos_svt has to lift.
     - Fixed.
   * - D2
     - An npc opening near a cell side meets the full-width npc band of a
       kit neighbour in a neck, as with the hvtp marker.
     - medium
     - An opening within 0.27 um of a side runs to it and must span the
       kit's band from 0.975 to 1.345 um there, which the drawer checks.
     - The abutment check on tu_iso0_1.
     - Fixed.
   * - D3
     - The spec row iso0_1_area reads 10.048 um² because it measures the GDS
       bounding box, which includes the n-well and met1 rails past the
       cell's edges, while lvs reports the boundary area of 7.5072 um².
     - low
     - The specification now holds area as goals on CELL.area_um2, see R11.
     - The goals check.
     - Fixed.
   * - R11
     - The area spec rows measure the bounding box of every layer, so every
       row cell misses its area row for good.
     - medium
     - The area limits are goals on CELL.area_um2, the boundary that lvs
       reports, with the same values.
     - The goals check on every cell.
     - Fixed. tu_iso0_1 reads 7.5072 um² against 7.51 and tu_lsup_1
       27.526 um² against 28.03. The goals of cells not built yet are on
       signoff/pending.
   * - T1
     - A band left at full height beside the island is a strip 0.38 um wide
       where two VDDL cells meet, under nwell.1.
     - high
     - The band starts 1.27 um above the island's top across the whole
       width. Cells take their pair of rows' orientation.
     - The abutment arrays, which lay tu_lsup_1 beside itself, and the
       routed block.
     - Fixed in the layout. abutment passes on tu_lsup_1. The routed part is
       T3.
   * - T2
     - The island can't hold a 5.0 um svt VDDL PMOS within 11 sites.
     - medium
     - Each VDDL cell is sized within the layout's capacity, with lvt on the
       VDDL PMOS, which is on in sleep.
     - The sizing sweep in tests/cases/lsup_1_sizing and the area goal.
     - Fixed for tu_lsup_1. Xin_p is pfet_01v8_lvt at 0.48/0.35 um in an
       island 0.84 um tall, and the cell is 11 sites.
   * - T3
     - No check flips a two-row cell, yet OpenROAD makes pairs of rows
       alternately R0 and MX.
     - medium
     - The block holds a flipped VDDL cell directly under an unflipped one,
       and VDDL cells side by side.
     - The routed check.
     - Open, on signoff/pending as review:T3, until the block exists. The
       lvtn marker of tu_lsup_1 keeps 0.19 um from the VGND edge so that a
       flipped copy below keeps lvtn.2.
   * - T4
     - The combined cells' sleep row parks a floating input at 0.
     - medium
     - S1's rule holds for every isolation cell, with a float row each.
     - The float rows.
     - Open. The combined cells are not built yet, and their rows are on
       signoff/pending.
   * - T5
     - ``levels`` on every VDDL cell would drive tu_lsdn_1's A from VDDL.
     - low
     - ``levels`` name exactly the pins that belong to VDDL.
     - tu_lsdn_1's logic check.
     - Partly covered. tu_lsup_1 has levels for A only and passes logic.
       tu_lsdn_1 is not built yet.
   * - D4
     - Narrow fingers are weaker than one wide device at a gate drive of
       1.00 V. Three fingers of 0.655 um for Xdown_q_b did not flip at fs_lo
       and −40 °C on the extracted netlist, and five gave one mismatch sample
       of 6.0 ns, where one finger of 2.0 um flipped in 0.21 ns in schematic.
     - high
     - Five fingers of 0.73 um, with the upper row's nsdm reaching down to
       4.35 um under them.
     - lsup_1_flip and lsup_1_flip_mc.
     - Fixed. The worst sample reads 0.891 ns.
   * - D5
     - The kit's tap cell has nsdm up to 4.045 um and psdm across the VPWR
       rail. An nsdm edge of the lower row at 2.72 um, or an upper nsdm
       reaching 4.35 um at a side, breaks nsdm.1 beside it.
     - medium
     - The lower nsdm and the band's psdm meet at 2.53 um, and the upper
       nsdm stays at 4.425 um within 0.38 um of the sides. The drawer
       refuses an upper n+ diffusion that would need it lower there.
     - The abutment check on tu_lsup_1.
     - Fixed.
   * - D6
     - An lvtn marker near the VGND edge meets the marker of a flipped copy
       below in less than 0.38 um.
     - medium
     - Every lvtn marker keeps 0.19 um from each edge of the cell, which the
       drawer checks.
     - The drawer's refusal and the routed block, which flips the cell.
     - Fixed in the drawer. The flipped case is judged with T3.
   * - D7
     - The A-fall edge of tu_lsup_1 reads 580.0 ps at ss_100 against
       600 ps, 3 % to spare. The bare schematic gives 378.8 ps, so extraction
       added 53 %.
     - low
     - None in this landing. A wider Xdown_q would speed the edge, but its
       gate contact then meets the poly contact that brings q across the
       VPWR rail. A single wide pull-down in the lower row would also free
       the upper row.
     - lsup_1_delay.
     - Open as a weakness. The row passes.
   * - D8
     - The architecture's length check, that the current falls as L grows,
       fails at the kit's shortest length in six cases of tu_lsup_1. Xout_p
       and Xup_q (pfet_01v8_hvt) draw slightly more at L = 0.18 um than at
       0.15 um at ff_100 or the skew corners, and Xin_n draws more at
       0.18 and 0.25 um than at 0.15 um at fs_lo and −40 °C.
     - low
     - None needed in this cell, which uses no length as a lever. A longer
       channel on these devices must first be checked at those corners.
     - The channel-length table of the sizing sweep in
       tests/cases/lsup_1_sizing.
     - Open, a listed miss of the check.

Names of the skew corners
-------------------------

The requirements name the corner of their third fault sf, meaning slow NMOS and fast
PMOS. This kit calls that section fs, whatever the header comment of
sky130.lib.spice says. The plan records these saturation currents at 27 °C
for W/L = 1/0.15 um, from ngspice 45 with the kit's combined models.

.. list-table::
   :header-rows: 1

   * - section
     - nfet_01v8 (uA)
     - pfet_01v8 (uA)
   * - sf
     - 514
     - 159
   * - tt
     - 476
     - 183
   * - fs
     - 438
     - 207

The narrowed pull-down of tu_lsup_1 is therefore planted to fail at fs_lo,
while sf_lo still passes. The project uses the kit's section names throughout,
in the corner table and in ``tumo char --corners``.
