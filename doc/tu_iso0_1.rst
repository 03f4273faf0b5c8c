tu_iso0_1
=========

tu_iso0_1 is an isolation cell that clamps its output to 0. While ISO is
asserted, X is held low whatever A does, including when A floats because the
domain that drives it is switched off. ISO is active high and belongs to the
VPWR domain. The cell is 6 unithd sites wide and abuts sky130_fd_sc_hd cells
in a row.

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
     - 1
     - 1
   * - 1
     - any, or floating
     - 0

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - layer
     - description
   * - A
     - input
     - li1
     - data from the switchable domain
   * - ISO
     - input
     - li1
     - isolation enable, active high, VPWR domain
   * - X
     - output
     - li1
     - isolated data
   * - VPWR
     - supply
     - met1
     - 1.8 V rail at the cell's top edge
   * - VGND
     - ground
     - met1
     - rail at the cell's bottom edge
   * - VPB
     - n-well
     - nwell
     - tied by the row's tap cells
   * - VNB
     - substrate
     - pwell
     - tied by the row's tap cells

The cell has no tap of its own. The kit's sky130_fd_sc_hd__tapvpwrvgnd_1
ties the row's n-well and substrate.

Circuit
-------

The cell is a NAND2 of A and pass = !ISO, followed by an inverter. With ISO
asserted, pass is low, so the NMOS gated by A sits in series with an off NMOS
and the PMOS gated by A has VPWR on both of its terminals. No device gated by
A then lies in a path between the supplies, and A may rest anywhere between
the rails without drawing current. A NOR2 of !A and ISO would be smaller by
two devices, but its inverter on A conducts from VPWR to VGND while A floats
mid-rail.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W (um)
     - L (um)
     - flavour
     - with ISO = 1
   * - Xpass_p
     - pfet
     - 0.84
     - 0.18
     - pfet_01v8_hvt
     - off
   * - Xpass_n
     - nfet
     - 0.42
     - 0.15
     - nfet_01v8
     - on
   * - Xnand_a_p
     - pfet
     - 0.42
     - 0.15
     - pfet_01v8
     - on or off with A, no voltage across it
   * - Xnand_pass_p
     - pfet
     - 0.42
     - 0.15
     - pfet_01v8
     - on
   * - Xnand_pass_n
     - nfet
     - 0.50
     - 0.15
     - nfet_01v8
     - off
   * - Xnand_a_n
     - nfet
     - 0.50
     - 0.15
     - nfet_01v8
     - on or off with A
   * - Xout_p
     - pfet
     - 1.0
     - 0.15
     - pfet_01v8_hvt
     - off
   * - Xout_n
     - nfet
     - 0.50
     - 0.15
     - nfet_01v8
     - on

Every PMOS that is off in the sleep state is pfet_01v8_hvt, and the two that
can be on are pfet_01v8. The kit has no 1.8 V high-threshold NMOS. The sizes
come from the sweep of the sizing record "Sizing of tu_iso0_1", bounded by
what the routing channel of a 6-site cell leaves room for.

Sleep state
-----------

The sleep state is ISO = 1 with A at 0, at VPWR or anywhere between. The
sleep row reads the larger supply current of A = 0 and A = VPWR, and the
row iso0_1_float sweeps A from 0 to VPWR and reads the largest.

Layout
------

The n row holds the output inverter's NMOS and the NAND2 stack on one
diffusion and the ISO inverter's NMOS on a second. The p row holds all four
PMOS on one diffusion. The two pfet_01v8 devices sit lower in the p row, with
their diffusion ending 0.56 um below the top edge, so that the hvtp marker
keeps a whole bridge over them and meets the row above along the full edge.
The gates of A and pass step sideways between the rows to leave room for
the poly contacts of the output inverter and of A. All wiring is li1, and
the only met1 is the rails.

Measured figures
----------------

Each figure below comes from ``signoff sim signoff/tumo.toml BENCH --corner C``
at commit af4d0c0, with the row's bench and corner, on the netlist with wire
resistance that ``signoff extract`` writes. Every input edge is a 50 ps ramp
and the load on X is 10 fF. The area is the boundary that lvs reports in
``signoff run signoff/tumo.toml --only drc,abutment,lvs,goals`` at the same
commit, which the specification holds with a goal.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - measured
     - limit
     - met or missed
   * - iso0_1_delay, slowest edge from A or ISO
     - ss_100
     - 334.31 ps
     - 350 ps
     - met
   * - iso0_1_delay_cold, stretch row
     - ss_n40
     - 403.88 ps
     - 350 ps
     - missed
   * - iso0_1_sleep, ISO = 1, larger of A = 0 and A = VPWR
     - ff_100
     - 220.04 pA
     - 500 pA
     - met
   * - iso0_1_float, ISO = 1, A swept from 0 to VPWR
     - ff_100
     - 220.04 pA
     - 500 pA
     - met
   * - area goal, 2.76 by 2.72 um
     -
     - 7.5072 um²
     - 7.51 um²
     - met

The stretch row is printed on every run and gates nothing. The cell has no
site left under its area goal, so the cold edge can't be bought with width.

.. list-table::
   :header-rows: 1

   * - corner
     - A rise, A fall (ps)
     - ISO rise, ISO fall (ps)
   * - ss_100
     - 256.3, 253.9
     - 290.3, 334.3
   * - ss_n40
     - 292.9, 272.1
     - 296.0, 403.9

ISO falling with A high, which releases X to 1, is the slowest edge at both
corners. On it, pass rises through the hvt Xpass_p, the NAND2 output falls
through its two NMOS in series, and the hvt Xout_p pulls X up.

The kit's isolation cell of the same drive,
sky130_fd_sc_hd__lpflow_inputiso0p_1, is also 6 sites wide.
