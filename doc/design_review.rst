Design review
=============

This table keeps every failing case raised against the plan and the cells,
with its severity, the fix or the reason for none, the test or run that
covers it, and its status. Rows R1 to R11, S1 to S4, T1 to T5, K1 to K5, U1
to U5 and V1 to V4 come from the three rounds of the plan's review. Rows D1
to D13 come from laying out the first release's cells, RV1 to RV8 from a
review of tu_lsiso0_1, C1 to C5 from building ``tumo char``, CR1 to CR8
from a review of its libraries, and G1 from the geometry tests. A figure in a failing case is the one that
the review or layout run found, and the cells' measured figures are on their
pages. A row stays open until the part it concerns is built and the test it
names runs.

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
     - Two VDDL islands facing each other across a shared VGND rail break
       nwell.2a or nwell.1 at every offset except an exact overlap.
     - high
     - VDDL cells are placed in unflipped rows only, with LEF SYMMETRY Y.
     - The abutment check, and the routed block.
     - Superseded by S2.
   * - R2
     - An island from y = −0.035 um is 0.20 um from the n+ diffusion of a
       flipped kit cell below (diff/tap.9), a rule that only Magic's deck
       holds.
     - high
     - The island starts at y = 0.105 um or higher, and n+ diffusion keeps
       0.235 um from the VGND edge.
     - Magic's full rules in the drc and abutment checks and on the routed
       block.
     - Superseded by S2, whose island starts at 0.635 um.
   * - R3
     - A VDDL cell cuts the row's VPWR n-well, so the cells between two
       shifters sit on an untapped well (nwell.4).
     - high
     - A VPWR n-tap in each VPWR n-well piece of a VDDL cell, and a VDDL
       n-tap in the island.
     - The abutment check, and nwell.4 on the routed block.
     - Superseded by S2. The VPWR band spans the cell, and the island's
       n-tap is the only tap in a tumo cell.
   * - R4
     - The narrowed pull-down was to fail at sf_lo, but this kit's sf section
       has the fast NMOS, so it fails at fs_lo first.
     - high
     - The fault is planted to fail at fs_lo only. The requirements' sf,
       slow NMOS, is this kit's fs (`Names of the skew corners`_).
     - The fault lsup_1_pulldown_narrow on lsup_1_flip, and the pull-down
       sweep at both skew corners in the sizing record of tu_lsup_1.
     - Fixed.
   * - R5
     - A cross-coupled shifter wide enough to flip at sf_lo with VDDL at
       1.00 V missed its delay, leakage and area figures together, before
       any wiring.
     - high
     - Delay rows of 600 and 650 ps, shifter area goals at 0.8 of the kit's
       shifter, and sizing in schematic at every corner before layout. The
       lowest VDDL stays 1.00 V.
     - The rows of tu_lsup_1 and tu_lsiso0_1, and their sizing records.
     - Open until the redesign. On the RC netlist lsup_1_delay misses (K4),
       and the lvt Xin_p that the flip rows need leaks while awake (K1).
   * - R6
     - With hvt only on devices that never switch, a shifter keeps svt
       pull-ups that leak nanoamps at ff_100.
     - medium
     - Every PMOS that is off in sleep is hvt, even on a timed edge. Channel
       length is a lever. Shifter sleep rows park A at 0, and isolation
       limits scale with drive.
     - Every sleep row, and the tests of ``tumo flavour``.
     - Partly covered. Every VPWR PMOS that is off in sleep is hvt in the
       built cells. ``tumo flavour`` is not built (V2).
   * - R7
     - With mismatch read at tt, a shifter that fails fs_lo nominally flipped
       in every sample, so the mismatch row could not fail.
     - medium
     - The mismatch rows run at sf_lo and fs_lo, with 10 samples in CI and
       300 in ``make mc``.
     - The fault lsup_1_pulldown_narrow_mc on lsup_1_flip_mc.
     - Fixed for the mismatch rows. ``make mc`` is not built, and its draw
       at fs_lo already fails on tu_lsup_1, where at least one of 300
       samples flips on A rising in more than 3 ns.
   * - R8
     - With VDDL at 0 V and A at 0, a shifter's latch has two operating
       points, and ``.op`` finds the symmetric one.
     - medium
     - Benches set both latch states with ``.nodeset`` and report the larger
       current. ``tumo flavour`` treats an undriven node as X. The
       shift-plus-clamp cells drive their latch from ISO.
     - lsiso0_1_sleep and lsiso0_1_float in both latch states, and a flavour
       test on a latch with VDDL at 0 V.
     - Covered for tu_lsiso0_1, whose ISO sets the latch, so the test cannot
       fail there. The power-up rows of tu_lsup_1 (K5) read the case with two
       points. Open for ``tumo flavour``.
   * - R9
     - An ngspice process spends 5 to 7 s loading the models, so one process
       for each point puts characterisation far over the two-core CI time.
     - medium
     - One process for each cell and corner, points added at bends, few
       mismatch samples in CI, stage times printed, and a budget for the
       whole library.
     - The stage times that ``make test`` prints.
     - Fixed. ``tumo char`` steps through the points of each cell and corner
       in one process.
   * - R10
     - A device is widened and Liberty rebuilt while cells/C.v keeps its old
       delays, and the liberty check still accepts it.
     - low
     - ``tumo char`` writes build/verilog/C.v, and rebuilt compares it with
       cells/C.v.
     - The fault iso1_1_output_wider, which must fail rebuilt.
     - Fixed.
   * - S1
     - An isolation cell built as NOR2(!A, ISO) conducts through the inverter
       on A when ISO = 1 and the unpowered A floats near mid-rail, while
       logic and a sleep row at A = 0 and A = VPWR pass.
     - high
     - In every isolation cell, ISO = 1 cuts every supply path through a
       device gated by A.
     - A float row for each isolation cell, and the fault lsiso0_1_cut_on_a
       on lsiso0_1_float.
     - Fixed in tu_iso0_1, tu_iso1_1 and tu_lsiso0_1. Open for tu_iso0_2 and
       tu_lsiso1_1.
   * - S2
     - Taps inside one-row VDDL cells, and islands facing across VGND in
       flipped rows, left pending rows that no finished cell could clear.
     - high
     - Every VDDL cell is two rows high on the site unithddbl. The island is
       0.635 um above VGND and 1.46 um from the sides, and the VPWR band
       starts 1.27 um above it across the whole width. The drawer refuses
       anything else.
     - The abutment check on the two-row cells, and the island tests in
       tests/unit/double_row_test.cpp.
     - Fixed. The flipped pair is T3.
   * - S3
     - Liberty related every shifter input to VDDL, yet A of tu_lsdn_1 and
       every ISO are on VPWR.
     - high
     - The plan's pin table gives each pin's supply, and related_power_pin,
       voltage ranges, bench levels and thresholds follow it.
     - The bench and logic levels of the VDDL cells, the Liberty read-back
       tests of ``tumo char``, and the liberty and arcs checks.
     - Fixed for the first release. tu_lsdn_1 is not built.
   * - S4
     - The block flow buffers ports and repairs nets with VPWR kit buffers,
       so a VDDL input can reach a shifter at VPWR level while LVS, DRC and
       logic pass.
     - high
     - VDDL ports are not buffered, and every VDDL-level net is dont_touch.
     - A test on the routed netlist that each VDDL-level net joins only its
       port and VDDL-side shifter pins.
     - Open, on signoff/pending. The block is not built.
   * - D1
     - A standard-threshold PMOS at the top of the p row leaves the hvtp
       marker open at the top edge, and a flipped row above meets it in
       necks under 0.38 um (hvtp.1).
     - high
     - The marker opens only from below around a standard-threshold gate,
       and the drawer refuses such a PMOS whose diffusion ends above
       2.16 um.
     - The abutment check on tu_iso0_1, and the drawer's refusal, which the
       fault iso0_1_off_pmos_svt lifts.
     - Fixed.
   * - D2
     - An npc opening near a cell side meets the full-width npc band of a
       kit neighbour in a neck.
     - medium
     - An opening within 0.27 um of a side runs to it and spans the kit's
       band from 0.975 to 1.345 um, which the drawer checks.
     - The abutment check on tu_iso0_1.
     - Fixed.
   * - D3
     - The spec row iso0_1_area measured the bounding box of every layer,
       10.048 um², against a boundary of 7.5072 um².
     - low
     - Area is held by goals on CELL.area_um2 (R11).
     - The goals check.
     - Fixed.
   * - R11
     - The area spec rows measure the bounding box of every layer, so every
       row cell misses its area row for good.
     - medium
     - The area limits are goals on CELL.area_um2, the boundary, with the
       same values.
     - The goals check on every cell.
     - Fixed. The goals of cells not built are on signoff/pending.
   * - T1
     - A band left at full height beside the island is a strip 0.38 um wide
       where two VDDL cells meet (nwell.1).
     - high
     - The band starts 1.27 um above the island's top across the whole
       width, and cells take their pair of rows' orientation.
     - The abutment arrays, which lay a cell beside itself, and the routed
       block.
     - Fixed in the layout. The routed part is T3.
   * - T2
     - The island can't hold a 5.0 um svt VDDL PMOS within 11 sites.
     - medium
     - Each VDDL cell is sized within the island's capacity, with lvt on the
       VDDL PMOS as the lever.
     - The sizing records and the area goals.
     - Reopened by K1, which leaves lvt no lever on a VDDL PMOS. The
       redesign is sized within the capacity (U2).
   * - T3
     - No check flips a two-row cell, yet OpenROAD makes pairs of rows
       alternately R0 and MX.
     - medium
     - The block holds a flipped VDDL cell directly under an unflipped one,
       and VDDL cells side by side.
     - The routed check.
     - Open, on signoff/pending. The block is not built.
   * - T4
     - The shift-plus-clamp cells' sleep row parks a floating input at 0.
     - medium
     - S1's rule holds for every isolation cell, with a float row each.
     - The float rows.
     - Fixed in tu_lsiso0_1. Open for tu_lsiso1_1.
   * - T5
     - ``levels`` on every VDDL cell would drive tu_lsdn_1's A from VDDL.
     - low
     - ``levels`` name exactly the pins that belong to VDDL.
     - tu_lsdn_1's logic check.
     - Partly covered. tu_lsdn_1 is not built.
   * - D4
     - Narrow fingers are weak at a gate drive of 1.00 V. Three fingers of
       0.655 um for Xdown_q_b of tu_lsup_1 did not flip at fs_lo and −40 °C.
     - high
     - Five fingers of 0.73 um, with the upper row's nsdm reaching down to
       4.35 um under them.
     - lsup_1_flip and lsup_1_flip_mc.
     - Fixed.
   * - D5
     - An nsdm edge of the lower row at 2.72 um, or an upper nsdm reaching
       4.35 um at a side, breaks nsdm.1 beside the kit's tap cell.
     - medium
     - The lower nsdm and the band's psdm meet at 2.53 um, and the upper
       nsdm stays at 4.425 um within 0.38 um of the sides, which the drawer
       checks.
     - The abutment check on tu_lsup_1.
     - Fixed.
   * - D6
     - An lvtn marker near the VGND edge meets the marker of a flipped copy
       below in less than 0.38 um.
     - medium
     - Every lvtn marker keeps 0.19 um from each edge, which the drawer
       checks.
     - The drawer's refusal, and the routed block.
     - Fixed in the drawer. The flipped case is T3.
   * - D7
     - The A-fall edge of tu_lsup_1 had little to spare against
       lsup_1_delay, and wiring adds more than half to the schematic's
       delay.
     - low
     - None in the drawn cell. A wider Xdown_q's gate contact meets the poly
       contact that brings q across the VPWR rail.
     - lsup_1_delay.
     - Open. The row misses on the RC netlist (K4).
   * - D8
     - The plan's length check, that current falls as L grows, fails at the
       kit's shortest lengths in six cases of tu_lsup_1.
     - low
     - None needed, since the cell uses no length as a lever. A longer
       channel on these devices is checked at those corners first.
     - The channel-length table of the sizing record of tu_lsup_1.
     - Open, a listed miss of the check.
   * - D9
     - The drawer kept an lvtn marker 0.36 um from other gates (lvtn.3a)
       only, and a standard-threshold Xcut beside an lvt gate failed
       lvtn.3b in drc.
     - medium
     - The drawer refuses an lvtn marker within 0.415 um of a gate beside it
       and names lvtn.3b.
     - The unit test
       DoubleRowSource.LvtnBesideAStandardGateAtTheLimitPassesAndJustInsideFails,
       and drc.
     - Fixed.
   * - D10
     - Cutting the A branch of tu_lsiso0_1 on the source side of two fingers
       needs four gates beside the island, where three fit.
     - high
     - One cut device, Xcut, between q_b and the single A pull-down, gated
       by iso_b.
     - lsiso0_1_float, the fault lsiso0_1_cut_on_a and the sizing record of
       tu_lsiso0_1.
     - Fixed.
   * - D11
     - The A-fall edge of tu_lsiso0_1 had little to spare against
       lsiso0_1_delay.
     - low
     - None in the drawn cell. Xout_n is held to 0.655 um near the cell
       side, and a wider Xup_q_b loses the ISO-fall fight at fs_lo.
     - lsiso0_1_delay.
     - Open. The row misses on the RC netlist (K4).
   * - D12
     - q and q_b of tu_lsiso0_1 cross the VPWR rail on met2, so the LEF
       obstructs three met2 segments of the cell.
     - low
     - None. RV7 gives the case it opens.
     - The routed check.
     - Open until the block is built.
   * - D13
     - Xdown_q and Xcut of tu_lsiso0_1 are off in sleep and lvt, and so is
       Xin_p, whose VDDL is at 0 V in sleep. The method puts lvt on none of
       them.
     - medium
     - None within 13 sites. The cell's page gives the reason for each.
     - lsiso0_1_sleep, lsiso0_1_float, the sizing record of tu_lsiso0_1,
       and rows RV1 to RV8.
     - Open as a departure from the method. The sleep and float rows pass.
   * - RV1
     - With VDDL on and A high, the lvt Xin_p of tu_lsup_1 and tu_lsiso0_1
       leaks 374 nA from VDDL at ff_100, a state that no row read.
     - medium
     - K1's awake rows.
     - lsup_1_high and lsiso0_1_high.
     - Replaced by K1.
   * - RV2
     - With ISO asserted, VDDL on and A near mid-rail, as while VDDL ramps
       with A floating, the VDDL inverter of tu_lsiso0_1 draws microamps
       from VDDL at ff_100.
     - low
     - None needed. The current comes from the collapsing domain's own
       supply, and VPWR and X stay at their sleep levels.
     - The review's ramp decks.
     - Accepted.
   * - RV3
     - The delay rows were read at 100 °C only, and the cells are slower at
       ss and −40 °C.
     - medium
     - K2.
     - The cold twins of the delay rows.
     - Closed by K2.
   * - RV4
     - Xdown_q of tu_lsiso0_1 is lvt although it is off in sleep, with no
       voltage across it in any sleep case.
     - low
     - It stands, since a standard-threshold Xdown_q misses the delay row.
     - The flavour report of ``tumo flavour``.
     - Open with plan:flavour (V2).
   * - RV5
     - Xcut of tu_lsiso0_1 is lvt for a layout reason only, and a
       standard-threshold Xcut of the same size would draw less in sleep.
     - low
     - None yet. Two standard-threshold fingers in the free part of the
       upper row would fit in 13 sites, but that layout is not drawn.
     - lsiso0_1_sleep and lsiso0_1_float.
     - Open as a priced departure. The rows pass.
   * - RV6
     - The sizing record of tu_lsiso0_1 held sizes other than the drawn
       ones.
     - low
     - The sweep was run again with the drawn sizes as its choice.
     - sweep.py and picks.py of the sizing record.
     - Fixed.
   * - RV7
     - q and q_b of tu_lsiso0_1 cross the VPWR rail on met2, where the via
       stack of a met4 strap would put a met2 pad on them.
     - medium
     - The block keeps met4 straps clear of x = 3.85 and 5.45 um in the
       cell, mirrored as placed.
     - The routed check with a tu_lsiso0_1 under a met4 strap.
     - Open, on signoff/pending. The block is not built.
   * - RV8
     - The sleep benches summed signed supply currents, so current from one
       supply into another would cancel.
     - low
     - Each supply counts only the current it delivers.
     - The stand-in cases in the picks of the sizing records of tu_lsup_1
       and tu_lsiso0_1, which catch a bench with the sum signed again.
     - Fixed on every shifter bench. lsup_1_sleep counts each supply only
       where it delivers current.
   * - C1
     - Charge taken into an input until the output settles includes the
       Miller charge, and overstated the load a driver sees by 21 to 34 %.
     - low
     - ``tumo char`` takes the charge over the input's own ramp only, at a
       0.1 ns slew and 10 fF.
     - The pin_caps stage, which allows 20 %, and signoff's arcs check.
     - Fixed.
   * - C2
     - Liberty's leakage states all have VDDL on, since a ``when`` cannot
       name a supply's level, so a VDDL cell with VDDL off is not described.
     - low
     - Each VDDL cell's page states its leakage with VDDL off.
     - lsiso0_1_sleep, and the power-up rows of tu_lsup_1.
     - Closed. The pages of tu_lsup_1 and tu_lsiso0_1 state it.
   * - C3
     - On the RC netlists, wires of a few milliohms beside a gmin of 1e-18
       leave the matrix ill-conditioned, and tu_lsup_1's leakage at ss_n40
       read 1.85 pW in Liberty against 1.37 pW in signoff's own run, past
       the arcs check's factor of 1.35.
     - medium
     - ``tumo char`` raises every extracted resistor below 1 Ω to 1 Ω, which
       makes the figure independent of the linear solver.
     - The arcs check at ss_n40, and the unit tests of the floor.
     - Fixed. Liberty reads 1.344 pW against signoff's 1.365 pW.
   * - C4
     - The pin capacitance read over a 0.1 ns ramp ends before a shifter's
       pull-downs draw their Miller charge. On tu_lsup_1's A at ss_n40 the
       whole swing took 1.353 times Liberty's fall capacitance.
     - medium
     - The capacitance is read at 0.4 ns, the middle of the slew index and
       near the edge of a kit buffer on VDDL.
     - The arcs check at every corner, and the delay-matched check of
       tests/cases/pin_capacitance, which must stay within 0.8 to 1.25.
     - Fixed. The ratio is 1.19 at ss_n40. Liberty is now 1.12 to 1.24 of
       the delay-matched loads, closer to the bound than before.
   * - C5
     - tu_iso1_1 with A low and ISO asserted leaks 7.3 fA at ss_n40, and
       signoff's arcs check reads the state at gmin 1e-15, whose own current
       is of that size, so it finds 0.0200 pW against Liberty's 0.0116 pW.
     - low
     - None in the cell or Liberty, whose figure is the specification's
       gmin of 1e-18. The item is a 'tool:' row on the pending list.
     - tests/cases/char_checks/check.py holds the state to iso1_1_sleep at
       ss_n40 within 5 %.
     - Pending, with its stand-in.
   * - G1
     - Magic prints "Mask-hint property number of values is not divisible
       by four" for every .mag that tumo writes.
     - low
     - None in the writer. This Magic warns once for every complete group of
       four values, also on a file that it saved itself, and stays silent on
       a short group.
     - tests/geometry/magic_compare.py requires exactly one warning for each
       hint rectangle, and reads each hint line for whole groups of four
       integers itself.
     - Closed. The expected count goes to zero once Magic is mended.
   * - CR1
     - The kit has no sky130_fd_sc_hd library at a VDDL level, so a kit cell
       driving A from the VDDL domain is timed from a 1.8 V library, and
       reads fast.
     - high
     - Libraries of the kit cells that drive a crossing, characterised with
       VPWR at each corner's VDDL (U4).
     - ``signoff run signoff/kit_vddl.toml``.
     - Open, on signoff/pending. The kit cells' libraries are not built.
   * - CR2
     - OpenROAD's UPF insertion isolates without shifting on a strategy into
       the top domain, and put tu_iso0_1 on a 1.2 V net.
     - high
     - None in the library. The block instantiates its crossing cells and
       uses no UPF insertion.
     - The routed-netlist test of S4.
     - Open, on signoff/pending. The block is not built.
   * - CR3
     - Bilinear interpolation between the slews 0.1, 0.4 and 1.5 ns read
       delays up to 13.4 % short.
     - medium
     - 0.2 and 0.8 ns are added to the slew index.
     - The review's off-grid runs.
     - Fixed.
   * - CR4
     - ``input_voltage_range (1, 1.95)`` admitted VDDL down to 1.00 V, but
       the slowest library has VDDL at 1.08 V.
     - medium
     - K3.
     - The Liberty read-back tests.
     - Closed by K3.
   * - CR5
     - The libraries lacked ``std_cell_main_rail``,
       ``level_shifter_enable_pin`` on ISO of tu_lsiso0_1 and
       ``output_voltage_range`` on the shifters' outputs.
     - low
     - All three are written. ``output_voltage_range`` comes with K3.
     - The unit tests of the Liberty writer.
     - Fixed.
   * - CR6
     - Leakage and internal power had no ``related_pg_pin``, so a power tool
       could not report VDDL power apart.
     - low
     - Each supply has its own ``leakage_power`` and ``internal_power``
       groups.
     - The unit tests of the Liberty writer, and the sleep check of
       tests/cases/char_checks, supply by supply.
     - Fixed.
   * - CR7
     - ``max_capacitance`` was the largest load, 0.1 pF, while an output
       reaches the 1.5 ns slew limit at about 74 fF at ss_100.
     - low
     - ``max_capacitance`` is the load where the slowest output slew reaches
       ``max_transition``.
     - The unit tests of the load bound.
     - Fixed.
   * - CR8
     - The specify delays are read at a 30 ps slew, but a kit buf_1 on VDDL
       drives A with an edge of about 445 ps.
     - low
     - None. The specify point is that of the delay benches, and gate-level
       timing of a VDDL path takes SDF.
     - None.
     - Accepted.
   * - K1
     - With VDDL on and A held high, the lvt VDDL PMOS of tu_lsup_1 leaks
       from VDDL, 392 nA in all at ff_100 against the kit shifter's 0.61 nA.
     - high
     - Awake rows ``CELL_high``, and ``CELL_low`` for the shift-plus-clamp
       cells, at the sleep row's limit. lvt is no lever on a VDDL PMOS.
     - lsup_1_high, lsiso0_1_high and lsiso0_1_low, and the fault of V4.
     - Pending. The rows are in the flow and reported, and the cells miss
       them until the redesign.
   * - K2
     - The cold slow corner is the slower one. At ss, −40 °C, 1.60 V and
       VDDL 1.08 V, tu_lsup_1, tu_lsiso0_1 and tu_iso0_1 miss their delay
       limits.
     - high
     - Corner ss_n40, its Liberty, and a stretch twin ``CELL_delay_cold``
       of every delay row at the same limit.
     - The cold twins, and the ss_n40 library in the liberty and arcs
       checks.
     - Fixed. The twins are printed on every run and gate nothing (U2).
   * - K3
     - Liberty claimed a VDDL range down to 1.00 V that no library timed.
     - medium
     - ``input_voltage_range (1.08, 1.32)`` on every VDDL input, and
       ``output_voltage_range (1.60, 1.95)`` on X of the up-shifter and
       shift-plus-clamp cells. The flip rows still hold 1.00 V.
     - The Liberty read-back tests.
     - Fixed.
   * - K4
     - signoff extracts capacitance only by default, which reads the cells
       6 to 10 % fast, and the Liberty was as fast.
     - high
     - Every cell is extracted with RC (``parasitics = "rc"``), and its
       limits, Liberty and specify blocks come from that netlist.
     - signoff's spec, arcs and rebuilt checks on the RC netlists.
     - Fixed. lsup_1_delay and lsiso0_1_delay miss on the RC netlist and
       are pending.
   * - K5
     - tu_lsup_1 powers up with VDDL at 0 V and nothing driving its latch,
       and at ss_n40 X settled near mid-rail with the output inverter half
       on.
     - high
     - ``CELL_powerup`` rows on X's level and the settled current at tt_27,
       ss_n40 and ff_100, gating on the shift-plus-clamp cells and stretch
       on the plain up-shifters.
     - The power-up rows.
     - Pending. The power-up bench of the shifters is not built, and the
       built tu_lsup_1 already fails both stretch rows at ss_n40. The gating
       rows of tu_lsiso0_1 are pending.
   * - U1
     - The flavour rule let svt sit on a PMOS that is off only with A high,
       which alone leaks more than lsup_1_high allows.
     - high
     - ``tumo flavour`` takes every limited state and reports the devices
       that each leaves off, with their leakage at ff_100 (V2).
     - lsup_1_high and lsiso0_1_high.
     - Open until the redesign.
   * - U2
     - Without lvt the VDDL PMOS loses most of its drive at ss_n40, on the
       edge that already misses, so gating cold rows would block the release
       before any sweep shows that they can be met.
     - high
     - The cold twins are stretch rows until a sweep at all six corners and
       in every limited state shows the figure. They are then locked at it
       or tighter.
     - lsup_1_delay_cold and lsiso0_1_delay_cold, and the sizing sweep of
       each shifter.
     - Open until the redesign.
   * - U3
     - The plan's two-core budget lines added up past the 60 minutes of CI.
     - high
     - The budget holds measured two-core figures, and kit cells are
       characterised at VDDL-level corners only.
     - The stage table of a two-core run in each closing note.
     - Covered by the stage table in each closing note.
   * - U4
     - The characteriser held against the kit's own tables at the kit's
       corners measures the model gap, 15 to 30 %, and not the
       characteriser.
     - medium
     - The kit cells' configuration has VDDL-level corners only, and arcs
       holds the characteriser to fresh ngspice runs.
     - ``signoff run signoff/kit_vddl.toml``.
     - Pending. The kit cells' VDDL-level libraries are not built.
   * - U5
     - The shift-plus-clamp cells had no row with A low while awake, where
       an lvt pull-up leaks with VPWR across it, and two wordings of the
       lvt rule disagreed.
     - medium
     - ``CELL_low`` rows, and one rule, that lvt stays only where its
       measured leakage fits every limited row (V2).
     - lsiso0_1_low, and lsiso1_1_low when that cell is built.
     - Open until the redesign.
   * - V1
     - Each fault entry rebuilt tumo from scratch, 89 s of the 95 s it took
       on two cores, and a block fault that reran the whole flow would push
       the faults check past its budget.
     - high
     - Fault copies reuse compiled objects through a compiler cache in
       build/, so an entry recompiles only what its patch changes. A block
       fault reruns only the part of the flow that it changes.
     - The stage table of a two-core run in each closing note.
     - Fixed for the cell faults. The block faults come with the block.
   * - V2
     - The unified lvt rule forbade the lvt pull-downs that the shifters
       need to flip at fs_lo, and put hvt on PMOS that are on in sleep.
     - high
     - ``tumo flavour`` carries out the method as written and reports the
       devices that each awake state leaves off. A cell departs from the
       method only where a row breaks, by the smallest change, and its page
       says so.
     - The awake rows, and the tests of the flavour report.
     - Pending. ``tumo flavour`` is not built.
   * - V3
     - Leaving tu_iso0_1's placement to the solver would void the three
       faults that patch its .cell source and the drawer.
     - medium
     - ``tumo place`` re-plants each of them so that it still fails lvs,
       logic and spec:iso0_1_sleep.
     - The faults check.
     - Pending. ``tumo place`` is not built.
   * - V4
     - pfet_01v8_lvt has no model below L = 0.35 um, so turning an svt VDDL
       PMOS of L = 0.18 um lvt voids the run, and the fault needs
       lsup_1_high to pass on the clean cell.
     - medium
     - The patch sets L = 0.35 um with the flavour, and the entry comes once
       lsup_1_high passes.
     - The faults check.
     - Pending until lsup_1_high passes.

Names of the skew corners
-------------------------

The requirements name the corner of their third fault sf, meaning slow NMOS
and fast PMOS. This kit calls that section fs, whatever the header comment of
sky130.lib.spice says. The plan gives these saturation currents at 27 °C for
W/L = 1/0.15 um, from ngspice 45 with the kit's combined models.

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
while sf_lo still passes. The project uses the kit's section names
throughout, in the corner table and in ``tumo char --corners``.
