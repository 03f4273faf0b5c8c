Design review
=============

This table keeps every failing case that a review of the plan has raised,
with its severity, the fix that the plan took and the test or run that covers
it. Rows R1 to R10 come from the design review of the plan. Rows S1 to S4 come
from a second review of the plan, whose cases were found by reading the plan
without simulation and carry no grade of their own, so their severities are
the project's. Rows R11 and T1 to T5 come from the review of the two-row
plan. Rows D1 to D3 come from laying out tu_iso0_1, rows D4 to D8 from
tu_lsup_1, and rows D9 to D13 from tu_lsiso0_1. Rows RV1 to RV8 come from a
fresh review of tu_lsiso0_1's departures from the plan, which read the plan,
the cell and its benches and ran about 60 decks of its own on the extracted
netlist, without a layout, Magic or OpenROAD run. Rows C1 and C2 come from
building ``tumo char``. Rows CR1 to CR8 come from one fresh review of its
libraries, which read the plan, the tool and the libraries, timed small
netlists in OpenSTA and OpenROAD, tried OpenROAD's UPF insertion and
simulated off-grid points of its own on the extracted netlists. A row stays open until the
part it concerns is built and the test it names runs. The status is that of
the landing that brings ``tumo char`` and the first release's Liberty.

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
     - Covered for tu_lsiso0_1, open for ``tumo flavour``, which is not
       built yet. Xclamp_q, gated by ISO, holds q at 0, and the sleep and
       float benches print the current of each latch state. Both copies read
       127.8 pA in lsiso0_1_sleep in the signoff run of this landing, so
       they settle at one operating point. As planned the test cannot fail
       on this cell. A shifter bench with VDDL at 0 V, such as the lsup_1
       sleep bench run in that state, is the case that shows two.
   * - R9
     - Each ngspice process spends 5 to 7 s loading the models, so one
       process per point puts the first release's characterisation far over
       the CI time on two cores.
     - medium
     - One process per cell and corner, a 5 by 5 grid with points added at
       bends, fewer mismatch samples in CI, stage times printed, and a budget
       for the whole library.
     - .ci/run prints each stage's time on every landing.
     - Fixed. ``tumo char`` runs one ngspice process for each cell and
       corner with all its points in one deck. Four cells at three corners
       took 172.6 s on two cores, and the budget for the whole library is
       written in the characterisation page. Signoff found no bend that
       needed a point added.
   * - R10
     - A device is widened and Liberty rebuilt while cells/C.v keeps its old
       delays, and the liberty check still accepts it.
     - low
     - ``tumo char`` writes build/verilog/C.v, and rebuilt compares it with
       cells/C.v.
     - A deliberate-bug patch in tests/faults that widens the output device
       and leaves C.v alone, which must fail rebuilt.
     - Fixed. ``tumo char`` writes build/verilog/C.v, and [[rebuilt]]
       compares lib/ and cells/C.v with their rebuilt copies. The fault
       iso1_1_output_wider widens the output NMOS of tu_iso1_1 from 0.5 to
       0.65 um, rebuilds its tt_27 characterisation and fails rebuilt on
       cells/tu_iso1_1.v.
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
     - Fixed in the first release's three isolation cells. On the extracted
       netlists of the signoff run of this landing, iso0_1_float reads
       220.0 pA, iso1_1_float 28.9 pA and lsiso0_1_float 172.9 pA. The
       fault lsiso0_1_cut_on_a, which gates the cut device of tu_lsiso0_1
       by A, passes lsiso0_1_sleep and fails lsiso0_1_float. Open for
       tu_iso0_2 and tu_lsiso1_1, which are not built yet.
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
     - The benches and logic levels of the VDDL cells, the unit tests of
       ``tumo char`` that read back a shifter's Liberty groups and deck
       levels, and the liberty and arcs checks.
     - Fixed for the first release. Each pin of C.cell names its supply.
       Liberty relates A of tu_lsup_1 and tu_lsiso0_1 to VDDL with
       ``input_voltage_range (1, 1.95)``, and every ISO and X to VPWR, and
       ``tumo char`` drives and times each pin at its own supply. tu_lsdn_1's
       arcs wait for that cell.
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
     - Open, on signoff/pending as review:T3, until the block exists, where
       a flipped tu_lsiso0_1 lies under an unflipped tu_lsup_1. The lvtn
       markers of both cells keep 0.19 um from the VGND edges so that a
       flipped copy below keeps lvtn.2.
   * - T4
     - The combined cells' sleep row parks a floating input at 0.
     - medium
     - S1's rule holds for every isolation cell, with a float row each.
     - The float rows.
     - Fixed in tu_lsiso0_1. A gates Xin_n and Xin_p, whose supply VDDL is
       at 0 V in sleep, and Xdown_q_b, which the cut device Xcut separates
       from q_b while ISO is asserted. lsiso0_1_float sweeps A from 0 to
       1.32 V with VDDL at 0 V and reads 172.9 pA in the signoff run of this
       landing. Open for tu_lsiso1_1.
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
   * - D9
     - The drawer kept an lvtn marker 0.36 um from other gates (lvtn.3a)
       only. Magic's deck also holds it 0.415 um from a gate beside it in
       the source-drain direction (lvtn.3b), and a standard-threshold Xcut
       next to the lvt pull-down of tu_lsiso0_1 failed drc.
     - medium
     - The drawer refuses an lvtn marker within 0.415 um of a gate beside it
       and names lvtn.3b. The three NMOS of tu_lsiso0_1's lower row are all
       lvt, with Xcut at L = 0.25 um to hold its off current.
     - The unit test DoubleRowSource.LvtnBesideAStandardGateAtTheLimitPassesAndJustInsideFails,
       and drc.
     - Fixed.
   * - D10
     - The first sizing of tu_lsiso0_1 cut the A branch on the source side
       of two fingers, which needs four gates beside the island, where three
       fit, and would lift the source of each A finger.
     - high
     - One cut device, Xcut, sits between q_b and the single A pull-down as
       a cascode with its gate on iso_b.
     - lsiso0_1_float, the fault lsiso0_1_cut_on_a and the sizing record in
       tests/cases/lsiso0_1_sizing.
     - Fixed.
   * - D11
     - The A-fall edge of tu_lsiso0_1 reads 625.2 ps at ss_100 against
       650 ps, 4 % to spare. The bare schematic gives 411.7 ps for its
       slowest edge (ISO fall) and 395.7 ps for A fall, so extraction adds
       58 % to the A-fall edge.
     - low
     - None in this landing. Xout_n is held to 0.655 um near the cell side,
       and a wider Xup_q_b loses the ISO-fall fight at fs_lo.
     - lsiso0_1_delay.
     - Open as a weakness. The row passes.
   * - D12
     - q and q_b of tu_lsiso0_1 cross the VPWR rail on met2, beside the
       VDDL segment, so the LEF obstructs three met2 segments of the cell.
     - low
     - None in this landing. RV7 gives the case it opens.
     - The routed check.
     - Open until the block exists.
   * - D13
     - The threshold-flavour method of the plan never places lvt on a device
       that is off in sleep. In tu_lsiso0_1, Xdown_q and Xcut are off in
       sleep and are nfet_01v8_lvt, and Xin_p, whose supply VDDL is at 0 V
       in sleep, is pfet_01v8_lvt.
     - medium
     - None within 13 sites. With a standard-threshold Xdown_q the delay
       row cannot be met, and Xdown_q carries no voltage in sleep, since q
       is held at 0 and a_b is at 0. A standard-threshold Xcut needs 0.595 um
       to the lvt gate beside it (lvtn.3b), which the lower row does not
       have, so Xcut is lvt with L = 0.25 um. Its off current is part of
       lsiso0_1_float. Xin_p is lvt, as in tu_lsup_1, because the flip rows
       at VDDL = 1.00 V need it, and it carries no current in sleep.
     - lsiso0_1_sleep, lsiso0_1_float, the flavour table of the sizing
       record in tests/cases/lsiso0_1_sizing, and the fresh review of this
       departure (rows RV1 onwards).
     - Open as a departure from the plan. The rows pass.
   * - RV1
     - With VDDL on and A high, Xin_p (pfet_01v8_lvt, 0.48/0.35 um) leaks
       373.6 nA from VDDL at ff_100 and 2.10 nA at tt_27, in tu_lsiso0_1
       with ISO at either level and in tu_lsup_1. No row reads that state,
       since the sleep rows hold VDDL at 0 V or A at 0.
     - medium
     - None within the rows. A standard-threshold Xin_p of 0.48/0.15 um
       leaks 5.4 nA but flips in 5.99 ns at sf_lo and −40 °C, and an lvt
       Xin_p at L = 0.4 um leaks 161 nA and puts lsiso0_1_delay at 670.3 ps.
       Both cells' pages state the figure and advise parking A low before
       VDDL stays on idle.
     - Leakage by state in the Liberty that ``tumo char`` writes.
     - Open, on signoff/pending as review:RV1. Liberty states it. At
       ff_100 tu_lsup_1 leaks 528.7 nW with A high and 0.97 nW with A low,
       and tu_lsiso0_1 544.4 nW with A high and ISO low.
   * - RV2
     - With ISO = 1, VDDL on and A at mid-rail, as while VDDL ramps with A
       floating, the VDDL inverter of tu_lsiso0_1 draws up to 7.69 uA from
       VDDL at ff_100. The VPWR current stays at 172.9 pA or less and X at
       11 nV or less.
     - low
     - None needed. The current comes from the collapsing domain's own
       supply. The cell's page says so.
     - The review's ramp decks.
     - Accepted.
   * - RV3
     - The delay rows are read at ss_100 only, and the cells are slower
       cold. At ss and −40 °C the A-fall edge of tu_lsiso0_1 takes 742.9 ps
       against the row's 650 ps, and that of tu_lsup_1 681.6 ps against
       600 ps.
     - medium
     - A decision for the plan, whose locked limits read delay at 100 °C:
       add −40 °C to the delay rows and to the Liberty of the ss corner, or
       state the gap. Both cells' pages state it.
     - ``signoff sim signoff/tumo.toml lsiso0_1_delay --corner ss_100 --at temp=-40,100``.
     - Open, on signoff/pending as review:RV3.
   * - RV4
     - Xdown_q of tu_lsiso0_1 is lvt although it is off in sleep (D13).
     - low
     - It stands. With a standard-threshold Xdown_q the delay row reads
       700.4 ps at 1.3 um, 696.1 ps at 1.8 um and 704.1 ps at 2.1 um, and
       its lvt adds nothing in the four sleep states with ISO = 1. The
       method should allow lvt on a device that is off in sleep with no
       voltage across it in every sleep case, and ``tumo flavour`` must
       follow that, or it will refuse this cell.
     - The flavour test of ``tumo flavour``, when it is built.
     - Open with plan:flavour.
   * - RV5
     - Xcut of tu_lsiso0_1 is lvt for a layout reason only (D13). A
       standard-threshold Xcut of the same size meets every row (626.6 ps,
       flips of 0.743 ns or less) and gives 80.8 pA of sleep and 81.9 pA of
       float current against 127.8 and 172.9 pA.
     - low
     - None in this landing. Two standard-threshold fingers of Xcut in the
       free part of the upper row, with mid crossing the rail in place of
       q_b, would fit in 13 sites, but that layout is neither drawn nor
       simulated.
     - lsiso0_1_sleep and lsiso0_1_float.
     - Open as a priced departure. The rows pass.
   * - RV6
     - The sizing record in tests/cases/lsiso0_1_sizing held sizes other
       than the drawn ones and said that no layout was extracted.
     - low
     - The sweep was run again with the drawn sizes as its choice.
     - sweep.py and picks.py of the case folder.
     - Fixed.
   * - RV7
     - q and q_b of tu_lsiso0_1 cross the VPWR rail on met2. Where a met4
       strap of the block's power grid crosses the rail over one of them,
       the via stack from met1 to met4 puts a met2 pad on q or q_b, which
       is a short or, if the grid generator honours the cell's
       obstructions, a dropped rail via. Four of the cell's 13 met2 tracks
       are blocked.
     - medium
     - Keep met4 straps about 0.5 um clear of x = 3.85 and 5.45 um in the
       cell, mirrored as placed, when the block is built, or cross the rail
       on poly as iso_b does.
     - The routed check with one tu_lsiso0_1 under a met4 strap.
     - Open, on signoff/pending as review:RV7.
   * - RV8
     - The sleep and float benches of tu_lsiso0_1 summed signed supply
       currents, so current from VPWR into the grounded VDDL would cancel.
     - low
     - Each supply now counts only the current it delivers. The sleep
       bench of tu_lsup_1, where VDDL is on, still sums signed currents.
     - The stand-in cases with VDDL sinking 200 pA in
       tests/cases/lsiso0_1_sizing/picks.py, and their copies of the benches
       with the sum signed again, which the cases catch.
     - Fixed for tu_lsiso0_1. Open for tu_lsup_1.
   * - C1
     - Charge taken into an input until the output has settled includes the
       Miller charge of the switching stage. In a trial run it came out
       21 % to 34 % above the load that gives the same driver delay, and
       34 % on A of tu_lsup_1, so a capacitance read that way overstates
       what a driver sees.
     - low
     - ``tumo char`` takes the charge over the input's own ramp only, at a
       0.1 ns slew and 10 fF.
     - The pin_caps stage, which matches each pin of the three cell families
       against a capacitor by the driver's delay and allows 20 %, and
       signoff's arcs check, which allows a factor of 1.35 against its own
       charge over swing.
     - Fixed. Liberty is 1.08 to 1.17 times the matched value in this
       landing.
   * - C2
     - Liberty's leakage states all have VDDL on, since a ``when`` cannot
       name a supply's level. With VDDL at 0 V and ISO = 1, tu_lsiso0_1
       draws 127.8 pA from VPWR at ff_100 (lsiso0_1_sleep), or 0.249 nW.
       A power tool that takes the state !A & ISO reads 0.270 nW, near
       that, but one that takes A high reads 493.5 nW.
     - low
     - None in this landing. The sleep and float rows hold the figure, and
       the characterisation page says which states Liberty describes.
     - The spec rows lsiso0_1_sleep and lsiso0_1_float.
     - Open, on signoff/pending as review:C2.
   * - CR1
     - The kit has no sky130_fd_sc_hd library at a VDDL level, so the kit
       cell that drives A from the VDDL domain is timed from a 1.8 V
       library. A buf_1 on 1.2 V into tu_lsup_1 at tt_27 times at 126 ps in
       STA and 298 ps in ngspice, and hands A a 107 ps slew against 445 ps.
     - high
     - None in this landing. A library of the kit cells that drive VDDL
       pins, characterised at each corner's VDDL, would serve. The
       characterisation page says the VDDL side reads optimistic.
     - The review's deck build/review/vddl_driver/deck.sp and its STA run.
     - Open, on signoff/pending as review:CR1.
   * - CR2
     - OpenROAD's UPF insertion finds shifters only by the cell that
       ``set_level_shifter_cell`` names, and with a strategy into the top
       domain it isolates without shifting. Given tu_iso0_1 it put a
       VPWR-only isolation cell on a 1.2 V net with no warning.
     - high
     - Nothing in the library can change it. The shifters are instantiated
       in the netlist, as the plan's block does, and the characterisation
       page says so.
     - The routed-netlist test of row S4, when the block is built.
     - Open, on signoff/pending as review:CR2.
   * - CR3
     - Bilinear interpolation between the slews 0.1, 0.4 and 1.5 ns read
       delays up to 13.4 % short (tu_iso1_1, ISO to X rising, ff_100,
       1.1 ns, 1.5 fF), which is optimistic for setup. Signoff's arcs check
       of a cell library simulates grid points only.
     - medium
     - 0.2 and 0.8 ns are added to the slew index.
     - The review's off-grid runs, which found the worst at 5.8 % with the
       added points.
     - Fixed.
   * - CR4
     - ``input_voltage_range (1, 1.95)`` admits VDDL down to 1.00 V, but
       the slowest library has VDDL at 1.08 V. At ss_100 and 10 fF the
       A-fall edge of tu_lsup_1 takes 683.8 ps at 1.00 V against 579.9 ps
       at 1.08 V.
     - medium
     - None within the specification, whose corners are locked. An ss
       corner at VDDL 1.00 V, or a stated floor of 1.08 V for timing, is a
       decision for the plan. It adds to RV3.
     - The review's runs at VDDL 1.00 V.
     - Open, on signoff/pending as review:CR4.
   * - CR5
     - The libraries lacked ``std_cell_main_rail`` in the cells with two
       primary supplies, ``level_shifter_enable_pin`` on ISO of tu_lsiso0_1
       and ``output_voltage_range`` on the shifters' outputs.
     - low
     - The first two are written. The plan gives ``output_voltage_range``
       to tu_lsdn_1's X only, whose output is on VDDL, and the shifters'
       outputs are on VPWR.
     - The unit tests of the Liberty writer.
     - Fixed for the first two.
   * - CR6
     - Leakage and internal power had no ``related_pg_pin``, so a power
       tool could not report VDDL power apart. At ff_100, 493 nW of
       tu_lsup_1's 528.7 nW with A high comes from VDDL.
     - low
     - Each supply gets its own ``leakage_power`` and ``internal_power``
       groups.
     - The unit tests of the Liberty writer, and the sleep check of
       tests/cases/char_checks, which compares lsup_1_sleep supply by
       supply.
     - Fixed.
   * - CR7
     - ``max_capacitance`` was the largest load, 0.1 pF, while at ss_100 an
       output reaches the 1.5 ns slew limit at 74 fF.
     - low
     - ``max_capacitance`` is the load where the slowest output slew reaches
       ``max_transition``.
     - The unit tests of the load bound. At ss_100 it is 73.9 fF for
       tu_iso1_1 and 79.5 fF for tu_lsiso0_1.
     - Fixed.
   * - CR8
     - The specify delays are read at a 30 ps slew, but a kit buf_1 on VDDL
       drives A with a 445 ps rising edge, where the table gives 273 ps
       against the specify block's 133 ps.
     - low
     - None. The specify point is that of the delay benches, and gate-level
       timing of a VDDL path takes SDF. The characterisation page says so.
     - None.
     - Accepted.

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
