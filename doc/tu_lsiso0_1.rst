tu_lsiso0_1
===========

tu_lsiso0_1 is an up-shifter with an isolation clamp to 0. X follows A while
ISO is low, with A swinging between VGND and VDDL and X between VGND and
VPWR. While ISO is asserted, X is held low whatever A does, including when
VDDL is switched off and A floats. ISO is active high and belongs to the
VPWR domain. The cell is two rows high, 5.44 um, on the site unithddbl, and
13 unithd sites wide. Its rails are VGND, VPWR and VGND, as for tu_lsup_1.
Its timing is characterised with VDDL from 1.08 to 1.32 V, and it flips with
VDDL as low as 1.00 V.

Function
--------

.. list-table::
   :header-rows: 1

   * - ISO
     - A
     - X
   * - 0
     - 0
     - 0
   * - 0
     - 1 (VDDL)
     - 1 (VPWR)
   * - 1
     - any, or floating with VDDL off
     - 0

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
   * - ISO
     - input
     - li1
     - VPWR
     - isolation enable, active high
   * - X
     - output
     - li1
     - VPWR
     - shifted and isolated data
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

The shifter is that of tu_lsup_1. A drives an inverter on VDDL, Xin_p and
Xin_n, whose output is a_b. Xdown_q_b, gated by A, pulls q_b low through
Xcut, and Xdown_q, gated by a_b, pulls q low. The cross-coupled VPWR PMOS
Xup_q_b and Xup_q pull the other node up, and X is the inverse of q_b.

ISO drives the latch. Xclamp_q, gated by ISO, holds q at 0, so q_b rises to
VPWR and X falls. The inverter Xiso_p and Xiso_n makes iso_b, which gates
Xcut, the cascode between q_b and the pull-down gated by A. With ISO
asserted, Xcut is off, so no current flows through Xdown_q_b whatever level A
floats at, and the clamp never fights the pull-down. A also gates the VDDL
inverter, whose supply is at 0 V in sleep. No device gated by A then lies in
a path between supplies that are apart.

While ISO is low, iso_b is at VPWR and Xcut holds the source of Xdown_q_b at
VGND, so Xcut costs the A-rise edge little. When A falls, a_b rises through
Xin_p, Xdown_q pulls q down against Xup_q, and Xup_q_b raises q_b before X
falls. This edge passes three stages and is the slowest at ss_100. When ISO
falls with A high, Xcut turns on and the pull-down of q_b must win against
Xup_q_b, whose gate q is still at 0, as on an A-rise edge.

.. list-table::
   :header-rows: 1

   * - device
     - drain gate source body
     - flavour
     - W (um)
     - L (um)
     - with ISO = 1 and VDDL off
   * - Xin_p
     - a_b A VDDL VDDL
     - pfet_01v8_lvt
     - 0.48
     - 0.35
     - no supply
   * - Xin_n
     - a_b A VGND VNB
     - nfet_01v8
     - 0.42
     - 0.15
     - no voltage across it
   * - Xiso_p
     - iso_b ISO VPWR VPB
     - pfet_01v8_hvt
     - 0.42
     - 0.15
     - off
   * - Xiso_n
     - iso_b ISO VGND VNB
     - nfet_01v8
     - 0.42
     - 0.15
     - on
   * - Xdown_q
     - q a_b VGND VNB
     - nfet_01v8_lvt
     - 1.3
     - 0.15
     - off, no voltage across it
   * - Xclamp_q
     - q ISO VGND VNB
     - nfet_01v8
     - 0.42
     - 0.15
     - on, holds q at 0
   * - Xcut
     - q_b iso_b mid VNB
     - nfet_01v8_lvt
     - 1.565
     - 0.25
     - off, VPWR across it while A floats high
   * - Xdown_q_b
     - mid A VGND VNB
     - nfet_01v8_lvt
     - 1.565
     - 0.15
     - follows A, in series with Xcut
   * - Xup_q
     - q q_b VPWR VPB
     - pfet_01v8_hvt
     - 0.42
     - 0.18
     - off
   * - Xup_q_b
     - q_b q VPWR VPB
     - pfet_01v8
     - 0.6
     - 0.15
     - on
   * - Xout_p
     - X q_b VPWR VPB
     - pfet_01v8_hvt
     - 0.9
     - 0.18
     - off
   * - Xout_n
     - X q_b VGND VNB
     - nfet_01v8
     - 0.655
     - 0.15
     - on

Every PMOS on VPWR that is off with ISO asserted is pfet_01v8_hvt. The three
NMOS of the lower row are lvt, which departs from the threshold-flavour
method of the plan, because Xdown_q and Xcut are off in sleep. Xin_p is lvt
as in tu_lsup_1, for the flip rows at VDDL = 1.00 V, although its supply is
at 0 V in sleep, which the method also counts as off. It is off with VDDL
across it whenever A is high and the cell is awake, so its lvt leaks in that
state, which lsiso0_1_high limits.

Xdown_q has no voltage across it in any sleep case, since q is held at 0 and
a_b is at 0. A standard-threshold Xdown_q of 1.3 to 2.1 um misses the delay
row. A standard-threshold Xcut would lower the sleep and float currents, but
it would need its gate 0.595 um from the lvt gate beside it (lvtn.3b), which
the lower row has no room for. Xcut is therefore lvt with L = 0.25 um to hold
its off current. Two standard-threshold fingers of Xcut would fit in the
free part of the upper row within 13 sites, with mid crossing the rail in
place of q_b, but that layout is not drawn. Row D13 of the design review
records the departure.

Xout_p, the widest PMOS that is off in sleep, has L = 0.18 um. The sizing
record "Sizing of tu_lsiso0_1" gives the runs behind each choice.

Sleep state
-----------

The sleep state is ISO = 1 with VDDL at 0 V, so A may rest anywhere from 0 to
1.32 V. The sleep bench sets both latch states with ``.nodeset``, in two
copies of the cell, and reports the larger sum of the VPWR, VPB and VDDL
currents with A at 0. Each supply counts only the current it delivers, so
that current into the grounded VDDL can't cancel out of the sum. The float
bench does the same while A is swept from 0 to 1.32 V in 10 mV steps. Both
print the current of each latch state. Since Xclamp_q holds q at 0 in either
case, the two copies settle at the same operating point, and a second
operating point would show as two different currents.

Layout
------

The lower row holds the VDDL island with Xin_p and the island's n-tap, Xin_n
at the left, and right of the island one diffusion with q_b, Xcut, mid,
Xdown_q_b, VGND, Xdown_q and q from left to right. The VPWR band holds
Xout_p, Xiso_p and the pair Xup_q_b and Xup_q. The upper row holds Xout_n,
Xclamp_q and Xiso_n.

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
   * - lower diffusion
     - x from 3.725 to 5.34
     - 0.34 from the island, and 0.53 from the side above y = 0.965
   * - lvtn over the lower diffusion
     - y from 0.19 to 2.34
     - 0.19 from the VGND edge and 0.38 below the band's hvtp

Near the cell sides, where a kit neighbour's n-well reaches 0.19 um into the
cell, no n+ diffusion may rise above 0.965 um, so Xin_n sits low at the left
as in tu_lsup_1. The lower diffusion is as long as the room right of the
island allows. Its three lvt gates share one lvtn marker, whose top stays
0.38 um below the hvtp of the band, so Xcut and Xdown_q_b end at 2.16 um.

A runs on poly from the gates of Xin_n and Xin_p down past the island and
along the bottom of the lower row, under Xcut, to Xdown_q_b. Xcut and
Xdown_q_b therefore start 0.595 um up, 0.21 um clear of that poly. Four nets
cross the VPWR rail, where li1 and met1 are taken by the rail. iso_b crosses
on the gate of Xcut, which runs up to a poly contact in the band. q_b and q
cross on met2, each from a via stack on its end of the lower diffusion, and
VDDL enters on its own met2 segment. a_b reaches the gate of Xdown_q on met1.
In the upper part, q_b is gathered on a met1 line at 4.34 um and q on one at
4.94 um.

Area
----

The cell is 13 sites wide, 5.98 by 5.44 um, 32.531 um². The kit builds the
same function from two cells, the double-height shifter
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 (14 sites, 35.03 um²) and the
isolation cell sky130_fd_sc_hd__lpflow_inputiso0p_1 (7.51 um²), 42.54 um² in
all. The area goal is 0.8 of the two, 34.03 um².

Measured figures
----------------

Each figure below comes from ``signoff sim signoff/tumo.toml BENCH --corner C``
at commit af4d0c0, with the row's bench and corner, on the netlist with wire
resistance that ``signoff extract`` writes. The flip bench runs with
``--samples 0`` for lsiso0_1_flip and ``--samples 10`` for
lsiso0_1_flip_mc. A and its thresholds are at VDDL levels, ISO and X at VPWR
levels, every input edge is a 50 ps ramp and the load is 10 fF. The area is
the boundary that lvs reports in
``signoff run signoff/tumo.toml --only drc,abutment,lvs,goals`` at the same
commit.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - measured
     - limit
     - met or missed
   * - lsiso0_1_flip, ISO = 0, slower edge, at −40 and 100 °C
     - ss_100, −40 °C
     - 0.808 ns
     - 3 ns
     - met
   * - lsiso0_1_flip_mc, 10 mismatch samples at each skew corner
     - sf_lo, sample 8
     - 0.872 ns
     - 3 ns
     - met
   * - lsiso0_1_delay, slowest edge from A or ISO
     - ss_100
     - 677.47 ps
     - 650 ps
     - missed
   * - lsiso0_1_delay_cold, stretch row
     - ss_n40
     - 808.47 ps
     - 650 ps
     - missed
   * - lsiso0_1_sleep, ISO = 1, VDDL at 0 V, A at 0, both latch states
     - ff_100
     - 127.81 pA
     - 500 pA
     - met
   * - lsiso0_1_float, as sleep with A swept from 0 to 1.32 V
     - ff_100
     - 172.88 pA
     - 500 pA
     - met
   * - lsiso0_1_high, ISO = 0, VDDL on, A held at VDDL
     - ff_100
     - 398.44 nA
     - 5000 pA
     - missed
   * - lsiso0_1_low, ISO = 0, VDDL on, A held at 0
     - ff_100
     - 2342.65 pA
     - 5000 pA
     - met
   * - lsiso0_1_powerup, X after power-up with ISO tied to VPWR and VDDL at
       0 V
     - tt_27, ss_n40, ff_100
     -
     - 0.1 of VPWR
     - no bench yet
   * - lsiso0_1_powerup_current, settled supply current after power-up
     - tt_27, ss_n40, ff_100
     -
     - 500 pA
     - no bench yet
   * - area goal, 5.98 by 5.44 um
     -
     - 32.531 um²
     - 34.03 um²
     - met

The figures of lsiso0_1_high and lsiso0_1_low come from ``signoff run
signoff/tumo.toml`` at commit a4d9a36, whose cells and other figures are
those above.

The cell misses lsiso0_1_delay on this netlist, and its cold twin by more.
The A-fall edge sets both. The stretch row is printed on every run and gates
nothing. The power-up rows have no bench, which comes with the cell's
redesign. Rows K1, K4 and K5 of the design review give the status of each.

With ISO = 0 and A held high, Xin_p (pfet_01v8_lvt, 0.48/0.35 um) is off
with 1.32 V across it and is the only path from VDDL, and Xup_q_b
(pfet_01v8, 0.6/0.15 um) is off with 1.95 V across it. With A held at 0 the
largest current is that of Xdown_q_b (nfet_01v8_lvt, 1.565/0.15 um), off
under Xcut and Xup_q_b. ``signoff sim tests/cases/awake_leakage/devices.toml
lsiso0_1_high_devices lsiso0_1_low_devices --schematic --corner ff_100`` at
commit 07109c0 reads 373.6 nA through Xin_p and 23.8 nA through Xup_q_b
with A high, and 2.28 nA through Xdown_q_b with A low, in the schematic.
The table gives the supplies of the extracted netlist from the same run as
the rows.

.. list-table::
   :header-rows: 1

   * - state
     - VPWR with VPB (pA)
     - VDDL (pA)
     - sum (pA)
   * - ISO = 0, A held at VDDL (lsiso0_1_high)
     - 26319.8
     - 372118.9
     - 398438.7
   * - ISO = 0, A held at 0 (lsiso0_1_low)
     - 2326.77
     - 15.88
     - 2342.65

The flip row holds ISO at 0 and runs at every corner at −40 and 100 °C, with
VDDL at its corner's value.

.. list-table::
   :header-rows: 1

   * - corner
     - VPWR, VDDL (V)
     - flip at −40 °C, A rise / A fall (ns)
     - flip at 100 °C, A rise / A fall (ns)
   * - tt_27
     - 1.80, 1.20
     - 0.253 / 0.452
     - 0.279 / 0.430
   * - ss_100
     - 1.60, 1.08
     - 0.445 / 0.808
     - 0.445 / 0.678
   * - ff_100
     - 1.95, 1.32
     - 0.177 / 0.299
     - 0.204 / 0.300
   * - sf_lo
     - 1.95, 1.00
     - 0.289 / 0.748
     - 0.307 / 0.568
   * - fs_lo
     - 1.95, 1.00
     - 0.517 / 0.672
     - 0.450 / 0.576

The delay, sleep and float benches were also run at every corner of the
specification. The rows of this cell are read at ss_100, ss_n40 and ff_100
only, and the other figures are for reference.

.. list-table::
   :header-rows: 1

   * - corner
     - A rise / A fall (ps)
     - ISO rise / ISO fall (ps)
     - sleep (pA)
     - float (pA)
   * - tt_27
     - 266.5 / 440.6
     - 251.1 / 359.0
     - 4.97
     - 5.53
   * - ss_100
     - 444.5 / 677.5
     - 368.5 / 613.3
     - 15.32
     - 27.22
   * - ss_n40
     - 445.5 / 808.5
     - 400.9 / 645.5
     - 1.20
     - 1.21
   * - ff_100
     - 203.7 / 299.9
     - 191.3 / 266.4
     - 127.81
     - 172.88
   * - sf_lo
     - 289.2 / 748.3
     - 223.1 / 377.7
     - 11.64
     - 11.65
   * - fs_lo
     - 517.0 / 671.6
     - 236.8 / 807.3
     - 11.64
     - 11.65

At the skew corners VDDL is at 1.00 V. The A-fall edge at sf_lo and the
ISO-fall edge at fs_lo are then slower than at ss_100. Those corners carry
the flip rows only. In every run of the sleep and float benches, the two
latch states read the same current to within 0.01 pA.

Leakage with VDDL off
---------------------

Liberty's leakage states all have VDDL on, because Liberty has no state for a
supply that is off. The cell's leakage with VDDL at 0 V and ISO asserted is
the figure of lsiso0_1_sleep above, and with A floating anywhere from 0 to
1.32 V that of lsiso0_1_float. A power tool that takes a Liberty state in
place of these reads a figure with VDDL on.

While VDDL ramps with ISO asserted and A floating near mid-rail, the VDDL
inverter conducts and draws current from VDDL. The VPWR current and X stay
at their sleep levels, and the current comes from the collapsing domain's
own supply.
