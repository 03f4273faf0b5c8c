tu_lsup_1
=========

tu_lsup_1 is an up-shifter. X follows A, with A swinging between VGND and
VDDL and X between VGND and VPWR. VDDL is 1.2 V nominal and may be as low as
1.00 V, while VPWR is 1.8 V. The cell is two rows high, 5.44 um, on the
site unithddbl, and 11 unithd sites wide. Its rails are VGND, VPWR and VGND,
so it sits on two rows that share a VPWR rail and abuts sky130_fd_sc_hd
cells stacked two high.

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
sleep, and only where the delay row needs it: on Xin_p, whose gate drive is
VDDL, and on Xdown_q, which sets the speed of the slower edge. The sizing
sweep in tests/cases/lsup_1_sizing records the choice.

Xdown_q_b is drawn as five fingers of 0.73 um because the upper row's n+
region is no taller. Narrow fingers in the kit's models are markedly weaker
at a gate drive of 1.00 V than one wide device. On the extracted netlist
three fingers of 0.655 um did not flip at fs_lo and −40 °C, where one finger
of 2.0 um had flipped in schematic, so the total width is well above the
2.0 um that the sweep on a single device asked for. The sizing record,
section "On the extracted netlist", gives those runs.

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

The spec rows come from ``signoff run signoff/tumo.toml`` on this version,
on the netlist that ``signoff extract`` writes (build/signoff/tumo/report.json).
The flip row runs at every corner at −40 and 100 °C, with VDDL at its
corner's value. A and its thresholds are at VDDL levels, X at VPWR levels,
every input edge is a 50 ps ramp and the load is 10 fF.

.. list-table::
   :header-rows: 1

   * - corner
     - VPWR, VDDL (V)
     - flip at −40 °C, A rise / A fall (ns)
     - flip at 100 °C, A rise / A fall (ns)
   * - tt_27
     - 1.80, 1.20
     - 0.143 / 0.350
     - 0.129 / 0.344
   * - ss_100
     - 1.60, 1.08
     - 0.245 / 0.666
     - 0.197 / 0.568
   * - ff_100
     - 1.95, 1.32
     - 0.110 / 0.227
     - 0.111 / 0.235
   * - sf_lo
     - 1.95, 1.00
     - 0.162 / 0.612
     - 0.142 / 0.478
   * - fs_lo
     - 1.95, 1.00
     - 0.341 / 0.730
     - 0.219 / 0.563

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - measured
     - limit
   * - lsup_1_flip, slower edge
     - fs_lo, −40 °C
     - 0.730 ns
     - 3 ns
   * - lsup_1_flip_mc, 10 mismatch samples at each skew corner
     - fs_lo, sample 3
     - 0.891 ns
     - 3 ns
   * - lsup_1_delay, slower edge
     - ss_100
     - 580.0 ps
     - 600 ps
   * - lsup_1_sleep, A parked at 0, VPWR, VPB and VDDL
     - ff_100
     - 501.4 pA
     - 5000 pA
   * - area within the boundary
     -
     - 27.526 um²
     - 28.03 um²

The delay row has 20 ps to spare. The A-fall edge sets it at every corner.

The delay and sleep benches were also run at all five corners with
``signoff sim signoff/tumo.toml lsup_1_delay --corner tt_27,ss_100,ff_100,sf_lo,fs_lo``
and the same for lsup_1_sleep, on the extracted netlist. These figures are for
reference, since the rows are specified at ss_100 and ff_100 only.

.. list-table::
   :header-rows: 1

   * - corner
     - delay, A rise / A fall (ps)
     - sleep, VPWR and VPB / VDDL (pA)
   * - tt_27
     - 133.1 / 354.0
     - 4.56 / 0.02
   * - ss_100
     - 197.3 / 580.0
     - 20.98 / 1.02
   * - ff_100
     - 109.8 / 235.1
     - 485.56 / 15.88
   * - sf_lo
     - 161.9 / 611.5
     - 9.48 / 0.00
   * - fs_lo
     - 340.9 / 730.3
     - 9.45 / 0.00

At the skew corners VDDL is at 1.00 V, so the A-fall edge is slower there
than at ss_100. Those corners carry the flip rows only.

With VDDL on and A held high, Xin_p is off with VDDL across it and, being
lvt, leaks 373.6 nA from VDDL at ff_100, a state that no row reads (review
row RV1). The figure comes from the lsup_1_sleep deck that
``signoff sim signoff/tumo.toml lsup_1_sleep --corner ff_100`` writes, run
again with A at VDDL. Liberty's leakage state A carries it as 528.7 nW at
ff_100 over all supplies, against 0.97 nW for !A. Parking A low while the
VDDL domain idles avoids it.
The delay row is read at 100 °C, and at ss and −40 °C the A-fall edge takes
681.6 ps, over the row's 600 ps, from
``signoff sim signoff/tumo.toml lsup_1_delay --corner ss_100 --at temp=-40,100``
(review row RV3).
