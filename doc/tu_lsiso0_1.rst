tu_lsiso0_1
===========

tu_lsiso0_1 is an up-shifter with an isolation clamp to 0. X follows A while
ISO is low, with A swinging between VGND and VDDL and X between VGND and
VPWR. While ISO is asserted, X is held low whatever A does, including when
VDDL is switched off and A floats. ISO is active high and belongs to the
VPWR domain. The cell is two rows high, 5.44 um, on the site unithddbl, and
13 unithd sites wide. Its rails are VGND, VPWR and VGND, as for tu_lsup_1.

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
at 0 V in sleep, which the method also counts as off. Xdown_q has no voltage
across it in sleep, and the delay row needs its low threshold. A
standard-threshold Xcut would need its gate 0.595 um from the lvt gate beside
it (lvtn.3b), which the lower row has no room for, so Xcut is lvt with
L = 0.25 um to hold its off current. Row D13 of the design review records
the departure. Xout_p, the widest PMOS that is off in sleep, has
L = 0.18 um. The sizing record in tests/cases/lsiso0_1_sizing gives the runs
behind each choice.

Sleep state
-----------

The sleep state is ISO = 1 with VDDL at 0 V, so A may rest anywhere from 0 to
1.32 V. The sleep bench sets both latch states with ``.nodeset``, in two
copies of the cell, and reports the larger sum of the VPWR, VPB and VDDL
currents with A at 0. Each supply counts only the current it delivers, so
that current into the grounded VDDL can't cancel out of the sum. The float bench does the same while A is swept from 0
to 1.32 V in 10 mV steps. Both print the current of each latch state. Since
Xclamp_q holds q at 0 in either case, the two copies settle at the same
operating point, and a second operating point would show as two different
currents.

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

The spec rows come from ``signoff run signoff/tumo.toml`` on this version,
on the netlist that ``signoff extract`` writes (build/signoff/tumo/report.json).
The flip row holds ISO at 0 and runs at every corner at −40 and 100 °C, with
VDDL at its corner's value. A and its thresholds are at VDDL levels, ISO and
X at VPWR levels, every input edge is a 50 ps ramp and the load is 10 fF.

.. list-table::
   :header-rows: 1

   * - corner
     - VPWR, VDDL (V)
     - flip at −40 °C, A rise / A fall (ns)
     - flip at 100 °C, A rise / A fall (ns)
   * - tt_27
     - 1.80, 1.20
     - 0.216 / 0.403
     - 0.246 / 0.387
   * - ss_100
     - 1.60, 1.08
     - 0.393 / 0.743
     - 0.400 / 0.625
   * - ff_100
     - 1.95, 1.32
     - 0.148 / 0.259
     - 0.176 / 0.263
   * - sf_lo
     - 1.95, 1.00
     - 0.242 / 0.697
     - 0.268 / 0.527
   * - fs_lo
     - 1.95, 1.00
     - 0.437 / 0.605
     - 0.413 / 0.528

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - measured
     - limit
   * - lsiso0_1_flip, slower edge
     - ss_100, −40 °C
     - 0.743 ns
     - 3 ns
   * - lsiso0_1_flip_mc, 10 mismatch samples at each skew corner
     - sf_lo, sample 8
     - 0.818 ns
     - 3 ns
   * - lsiso0_1_delay, slowest edge from A or ISO
     - ss_100
     - 625.2 ps
     - 650 ps
   * - lsiso0_1_sleep, ISO = 1, VDDL at 0 V, A at 0, both latch states
     - ff_100
     - 127.8 pA
     - 500 pA
   * - lsiso0_1_float, as sleep with A swept from 0 to 1.32 V
     - ff_100
     - 172.9 pA
     - 500 pA
   * - area within the boundary
     -
     - 32.531 um²
     - 34.03 um²

At ss_100 the four edges read 400.5 ps for A rise, 625.2 ps for A fall,
335.2 ps for ISO rise and 568.9 ps for ISO fall, so the delay row has 25 ps to
spare. The wiring capacitance of the extracted netlist is 10.56 fF.

The delay, sleep and float benches were also run at all five corners on the
extracted netlist with
``signoff sim signoff/tumo.toml lsiso0_1_delay --corner tt_27,ss_100,ff_100,sf_lo,fs_lo``
and the same for lsiso0_1_sleep and lsiso0_1_float. These figures are for
reference, since the rows are specified at ss_100 and ff_100 only.

.. list-table::
   :header-rows: 1

   * - corner
     - A rise / A fall (ps)
     - ISO rise / ISO fall (ps)
     - sleep (pA)
     - float (pA)
   * - tt_27
     - 231.1 / 394.5
     - 220.9 / 326.0
     - 4.97
     - 5.52
   * - ss_100
     - 400.5 / 625.2
     - 335.2 / 568.9
     - 15.32
     - 27.22
   * - ff_100
     - 176.4 / 263.3
     - 165.8 / 242.2
     - 127.81
     - 172.88
   * - sf_lo
     - 242.0 / 696.5
     - 194.9 / 340.4
     - 11.64
     - 11.65
   * - fs_lo
     - 436.9 / 604.7
     - 204.7 / 654.5
     - 11.63
     - 11.63

At the skew corners VDDL is at 1.00 V. The A-fall edge at sf_lo and the
ISO-fall edge at fs_lo are then slower than at ss_100, and slower than the
delay row's 650 ps. Those corners carry the flip rows only. In every run of
the sleep and float benches, the two latch states read the same current to
within 0.02 pA.

Outside the specified states
----------------------------

With VDDL on and A held high, Xin_p is off with VDDL across it and, being
lvt, leaks 373.6 nA from VDDL at ff_100 and 2.1 nA at tt_27 with ISO at
either level, as the fresh review of row RV1 measured. With ISO asserted the
VPWR current stays at the float figure. No row reads this state, but
Liberty's leakage by state carries it. At ff_100 the state A & !ISO reads
544.4 nW and A & ISO 493.5 nW over all supplies, against 4.56 nW for
!A & !ISO. Parking A low while the VDDL domain idles avoids it.

While VDDL ramps with ISO asserted and A floating near mid-rail, the VDDL
inverter conducts and draws up to 7.69 uA from VDDL at ff_100, as the fresh
review of row RV2 measured. The VPWR current stays at 172.9 pA or less and X
at 11 nV or less. The current comes from the collapsing domain's own supply.

The delay row is read at 100 °C. At ss and −40 °C the A-fall edge takes
742.9 ps, over the row's 650 ps, from
``signoff sim signoff/tumo.toml lsiso0_1_delay --corner ss_100 --at temp=-40,100``
(review row RV3).
