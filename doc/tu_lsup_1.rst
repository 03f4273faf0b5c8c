tu_lsup_1
=========

tu_lsup_1 is an up-shifter. X follows A, with A swinging between VGND and
VDDL and X between VGND and VPWR. VDDL is 1.2 V nominal and may be as low as
1.00 V, while VPWR is 1.8 V. The cell's timing is characterised with VDDL
from 1.08 to 1.32 V. The cell is two rows high, 5.44 um, on the site
unithddbl, and 11 unithd sites wide. Its rails are VGND, VPWR and VGND, so it
sits on two rows that share a VPWR rail and abuts sky130_fd_sc_hd cells
stacked two high.

Function
--------

.. list-table::
   :header-rows: 1

   * - A
     - X
   * - 0
     - 0
   * - 1 (VDDL)
     - 1 (VPWR)

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - supply
     - description
   * - A
     - input
     - li1
     - VDDL
     - data from the low-voltage domain
   * - X
     - output
     - li1
     - VPWR
     - shifted data
   * - VPWR
     - supply
     - met1
     -
     - 1.8 V rail between the two rows
   * - VGND
     - ground
     - met1
     -
     - rails at the bottom and top edges, joined by the rows
   * - VPB
     - n-well
     - nwell
     -
     - the VPWR band, tied by the row's tap cells
   * - VNB
     - substrate
     - pwell
     -
     - tied by the row's tap cells
   * - VDDL
     - supply
     - met2
     -
     - low supply, on a vertical segment on the met2 track at x = 2.99 um

Circuit
-------

A drives an inverter on VDDL, Xin_p and Xin_n, whose output is a_b. The
pull-down Xdown_q_b, gated by A, pulls q_b low, and Xdown_q, gated by a_b,
pulls q low. The VPWR PMOS Xup_q_b and Xup_q are cross-coupled, so the node
that is not pulled down is pulled up to VPWR. X is the inverse of q_b,
through Xout_p and Xout_n.

When A rises, Xdown_q_b fights Xup_q_b, whose gate q is still low. Its gate
is at VDDL, as low as 1.00 V, so Xdown_q_b is made wide and Xup_q_b narrow.
When A falls, a_b rises through Xin_p and Xdown_q fights Xup_q. This edge
carries three stages before X falls and is the slower one at every corner.

.. list-table::
   :header-rows: 1

   * - device
     - drain gate source body
     - flavour
     - W (um)
     - L (um)
     - with A parked at 0
   * - Xin_p
     - a_b A VDDL VDDL
     - pfet_01v8_lvt
     - 0.48
     - 0.35
     - on
   * - Xin_n
     - a_b A VGND VNB
     - nfet_01v8
     - 0.42
     - 0.15
     - off
   * - Xdown_q
     - q a_b VGND VNB
     - nfet_01v8_lvt
     - 1.0
     - 0.15
     - on
   * - Xdown_q_b1 to Xdown_q_b5
     - q_b A VGND VNB
     - nfet_01v8
     - 0.73 each, 3.65 in all
     - 0.15
     - off
   * - Xup_q
     - q q_b VPWR VPB
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - off
   * - Xup_q_b
     - q_b q VPWR VPB
     - pfet_01v8
     - 0.55
     - 0.15
     - on
   * - Xout_p
     - X q_b VPWR VPB
     - pfet_01v8_hvt
     - 1.0
     - 0.15
     - off
   * - Xout_n
     - X q_b VGND VNB
     - nfet_01v8
     - 0.655
     - 0.15
     - on

The flavours follow the threshold-flavour method. Every PMOS that is off with
A parked at 0 is pfet_01v8_hvt. lvt is used only on devices that are on in
sleep, on Xin_p, whose gate drive is VDDL, and on Xdown_q, which sets the
speed of the slower edge. Xin_p is off with VDDL across it whenever A is
high, so its lvt leaks in that awake state, which lsup_1_high limits. The
sizing record "Sizing of tu_lsup_1" gives the sweep behind each choice.

Xdown_q_b is drawn as five fingers of 0.73 um because the upper row's n+
region is no taller. Narrow fingers in the kit's models are markedly weaker
at a gate drive of 1.00 V than one wide device. Three fingers of 0.655 um did
not flip at fs_lo and −40 °C, where one finger of 2.0 um flips in schematic,
so the total width is well above the 2.0 um that the sweep on a single
device asked for. The sizing record, section "On the extracted netlist",
gives those runs.

Layout
------

The lower row holds the VDDL island and the NMOS of the VDDL side. The upper
row holds the VPWR band with the three VPWR PMOS, the output inverter's NMOS
and the five fingers of Xdown_q_b.

.. list-table::
   :header-rows: 1

   * - item
     - position (um)
     - rule
   * - VDDL island
     - x from 1.46 to 3.38, y from 0.635 to 1.475
     - at least 0.635 above the VGND edge and 1.46 from each side, 0.84 tall
   * - VPWR band
     - y from 2.745 to 4.135, 0.19 past both sides
     - 1.27 above the island, across the whole width
   * - island n-tap
     - one licon, tap from x = 2.79 to 3.20
     - strapped in li1 to the source of Xin_p
   * - VDDL segment
     - met2 from x = 2.85 to 3.13, y from 0.30 to 2.40
     - centred on a met2 track, clear of both edges

The island's n-tap is the only tap inside a tumo cell. The kit's tap cell
ties the VPWR band and the substrate from beside the cell, but nothing
outside the cell can reach the island, so it carries its own tap on VDDL.

Near the cell sides, where a kit neighbour's n-well reaches 0.19 um into the
cell, no n+ diffusion may rise above 0.965 um. Xin_n therefore sits low at
the left, and Xdown_q, an lvt device, sits right of the island with
its diffusion starting at 0.37 um so that its lvtn marker stays 0.19 um from
the VGND edge. Two nets cross the VPWR rail, where li1 and met1 are taken by
the rail. A crosses on a poly line from the fingers of Xdown_q_b down to the
gate of Xin_p. q crosses on the gate of Xup_q_b, which runs down to a poly
contact above Xdown_q. q_b is gathered in the upper row on a met1 line, and
a_b in the lower row on another.

The upper row's nsdm reaches down to 4.35 um under the fingers of Xdown_q_b
and stays at the kit's 4.425 um near the sides, 0.38 um above the nsdm of a
kit tap cell beside it. The lower row's nsdm and the band's psdm meet at
2.53 um, where the kit's cells have their psdm across the VPWR rail.

Area
----

The cell is 11 sites wide, 5.06 by 5.44 um, 27.526 um². The kit's
double-height shifter sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 is 14
sites, 35.03 um². The area goal is 0.8 of the kit's, 28.03 um².

Measured figures
----------------

Each figure below comes from ``signoff sim signoff/tumo.toml BENCH --corner C``
at commit af4d0c0, with the row's bench and corner, on the netlist with wire
resistance that ``signoff extract`` writes. The flip bench runs with
``--samples 0`` for lsup_1_flip and ``--samples 10`` for lsup_1_flip_mc. A
and its thresholds are at VDDL levels and X at VPWR levels, every input edge
is a 50 ps ramp and the load is 10 fF. The area is the boundary that lvs
reports in ``signoff run signoff/tumo.toml --only drc,abutment,lvs,goals`` at
the same commit.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - measured
     - limit
     - met or missed
   * - lsup_1_flip, slower edge, at −40 and 100 °C
     - fs_lo, −40 °C
     - 0.802 ns
     - 3 ns
     - met
   * - lsup_1_flip_mc, 10 mismatch samples at each skew corner
     - fs_lo, sample 6
     - 0.970 ns
     - 3 ns
     - met
   * - lsup_1_delay, slower edge
     - ss_100
     - 628.45 ps
     - 600 ps
     - missed
   * - lsup_1_delay_cold, stretch row
     - ss_n40
     - 741.82 ps
     - 600 ps
     - missed
   * - lsup_1_sleep, A parked at 0, VDDL on, sum of the supplies
     - ff_100
     - 501.41 pA
     - 5000 pA
     - met
   * - lsup_1_high, A held at VDDL, VDDL on, sum of the supplies
     - ff_100
     - 390.37 nA
     - 5000 pA
     - missed
   * - lsup_1_powerup, stretch row, X after power-up with VDDL at 0 V
     - tt_27, ss_n40, ff_100
     -
     - 0.1 of VPWR
     - missed at ss_n40, where X settles far from VGND
   * - lsup_1_powerup_current, stretch row, settled supply current
     - tt_27, ss_n40, ff_100
     -
     - 5000 pA
     - missed at ss_n40, far above the sleep current
   * - area goal, 5.06 by 5.44 um
     -
     - 27.526 um²
     - 28.03 um²
     - met

A wider mismatch draw at fs_lo holds samples that flip in more than 3 ns.
``make mc``, which holds that draw, is not built.

The figure of lsup_1_high comes from ``signoff run signoff/tumo.toml`` at
commit a4d9a36, whose cells and other figures are those above.

The cell misses lsup_1_delay on this netlist, and its cold twin by more. The
A-fall edge sets both. The stretch rows are printed on every run and gate
nothing. The power-up rows have no bench yet. It comes with the cell's
redesign, and the section on leakage with VDDL off tells how the built cell
fails them. Rows K1, K4 and K5 of the design review give the status of each.

With A held high, Xin_p (pfet_01v8_lvt, 0.48/0.35 um) is off with 1.32 V
across it and is the only path from VDDL, and Xup_q_b (pfet_01v8,
0.55/0.15 um) is off with 1.95 V across it. Either one alone misses
lsup_1_high. ``signoff sim tests/cases/awake_leakage/devices.toml
lsup_1_high_devices --schematic --corner ff_100`` at commit 07109c0 reads
373.6 nA through Xin_p and 17.4 nA through Xup_q_b in the schematic. The
table gives the supplies of the extracted netlist from the same run as the
rows.

.. list-table::
   :header-rows: 1

   * - state
     - VPWR with VPB (pA)
     - VDDL (pA)
     - sum (pA)
   * - A parked at 0 (lsup_1_sleep)
     - 485.52
     - 15.88
     - 501.41
   * - A held at VDDL (lsup_1_high)
     - 18254.4
     - 372118.9
     - 390373.3

The flip row runs at every corner at −40 and 100 °C, with VDDL at its
corner's value.

.. list-table::
   :header-rows: 1

   * - corner
     - VPWR, VDDL (V)
     - flip at −40 °C, A rise / A fall (ns)
     - flip at 100 °C, A rise / A fall (ns)
   * - tt_27
     - 1.80, 1.20
     - 0.171 / 0.404
     - 0.153 / 0.392
   * - ss_100
     - 1.60, 1.08
     - 0.288 / 0.742
     - 0.230 / 0.628
   * - ff_100
     - 1.95, 1.32
     - 0.132 / 0.265
     - 0.131 / 0.271
   * - sf_lo
     - 1.95, 1.00
     - 0.200 / 0.661
     - 0.173 / 0.518
   * - fs_lo
     - 1.95, 1.00
     - 0.409 / 0.802
     - 0.258 / 0.606

The delay and sleep benches were also run at every corner of the
specification. The rows of this cell are read at ss_100, ss_n40 and ff_100
only, and the other figures are for reference.

.. list-table::
   :header-rows: 1

   * - corner
     - delay, A rise / A fall (ps)
     - sleep, VPWR and VPB / VDDL (pA)
   * - tt_27
     - 160.9 / 397.7
     - 4.66 / 0.02
   * - ss_100
     - 230.2 / 628.5
     - 21.33 / 1.02
   * - ss_n40
     - 287.7 / 741.8
     - 1.07 / 0.00
   * - ff_100
     - 130.5 / 270.8
     - 485.52 / 15.88
   * - sf_lo
     - 200.2 / 660.6
     - 9.45 / 0.00
   * - fs_lo
     - 409.4 / 802.4
     - 9.68 / 0.00

At the skew corners VDDL is at 1.00 V, so the A-fall edge is slower there
than at ss_100. Those corners carry the flip rows only.

Leakage with VDDL off
---------------------

Liberty's leakage states all have VDDL on, because Liberty has no state for a
supply that is off, and the sleep row also has VDDL on, with A parked at 0.
The cell's current with VDDL at 0 V is what the power-up rows read, after
VPWR has come up with VDDL at 0 V and A at 0.

With VDDL off, q_b is undriven, so X can settle between the rails. The output
inverter and the logic that X drives then conduct, and the cell draws far more
than its sleep current. This happens after VPWR comes up and for up to
milliseconds after VDDL falls under a running cell. A crossing that must keep
its value while VDDL is off uses tu_lsiso0_1 with ISO asserted first.
