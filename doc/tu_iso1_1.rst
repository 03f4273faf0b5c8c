tu_iso1_1
=========

tu_iso1_1 is an isolation cell that clamps its output to 1. While ISO is
asserted, X is held high whatever A does, including when A floats because the
domain that drives it is switched off. ISO is active high and belongs to the
VPWR domain. The cell is 5 unithd sites wide and abuts sky130_fd_sc_hd cells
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
     - 1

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

The cell is a NOR2 of A and ISO, whose output x_b drives an inverter. The
two NOR2 PMOS are in series, with the one gated by ISO on VPWR and the one
gated by A between it and x_b. The two NOR2 NMOS are in parallel from x_b to
VGND.

With ISO asserted, Xnor_iso_n holds x_b at 0 and Xout_p holds X at VPWR. The
PMOS gated by A lies in series with the off Xnor_iso_p, and the NMOS gated by
A has x_b on its drain and VGND on its source, both at 0. No device gated by
A then lies in a path between the supplies, and A may rest anywhere between
the rails without drawing current.

.. list-table::
   :header-rows: 1

   * - device
     - drain gate source body
     - flavour
     - W (um)
     - L (um)
     - with ISO = 1
   * - Xnor_iso_p
     - stack ISO VPWR VPB
     - pfet_01v8_hvt
     - 0.84
     - 0.18
     - off
   * - Xnor_a_p
     - x_b A stack VPB
     - pfet_01v8
     - 0.55
     - 0.15
     - on or off with A, in series with Xnor_iso_p
   * - Xnor_a_n
     - x_b A VGND VNB
     - nfet_01v8
     - 0.42
     - 0.15
     - on or off with A, no voltage across it
   * - Xnor_iso_n
     - x_b ISO VGND VNB
     - nfet_01v8
     - 0.42
     - 0.15
     - on
   * - Xout_p
     - X x_b VPWR VPB
     - pfet_01v8
     - 0.55
     - 0.15
     - on
   * - Xout_n
     - X x_b VGND VNB
     - nfet_01v8
     - 0.50
     - 0.15
     - off

Xnor_iso_p is the only PMOS that is off for every level of A in the sleep
state, so it is the only pfet_01v8_hvt. Xnor_a_p and Xout_p can be on in
sleep and are pfet_01v8, and the kit has no 1.8 V high-threshold NMOS.
Xnor_iso_p has L = 0.18 um. At ff_100 with VPWR across it, its off current
falls from 183 pA at L = 0.15 um to 6.9 pA, and at ss_100 its on current
falls from 70.8 to 58.8 uA, which costs the slowest arc 10 ps on the bare
schematic and 12 ps with drain and source areas. The sizes and the order of
the series PMOS come from the sweep of the sizing record "Sizing of
tu_iso1_1", which gives the runs.

Sleep state
-----------

The sleep state is ISO = 1 with A at 0, at VPWR or anywhere between. The
sleep row reads the larger supply current of A = 0 and A = VPWR, and the
row iso1_1_float sweeps A from 0 to VPWR and reads the largest. The current
is that of VPWR and VPB together. With A at 0, Xnor_a_p is on, so the stack
node sits at 0 and Xnor_iso_p has VPWR across it. With A at VPWR, Xnor_a_p is
off with its gate above its source, and the stack node settles between the
two off devices.

Layout
------

Both rows hold one diffusion each, with the gate columns of the output
inverter, ISO and A from left to right. The n row holds Xout_n, Xnor_iso_n
and Xnor_a_n, with VGND shared between the first two and x_b between the
last two. The p row holds Xout_p, Xnor_iso_p and Xnor_a_p, with VPWR shared
between the first two and the stack node between the last two.

The two pfet_01v8 devices sit low in the p row, with their diffusion ending
0.56 um below the top edge, so that the hvtp marker keeps a whole bridge over
them and meets the row above along the full edge. The marker opens from
below around each of them. Xnor_iso_p stands between them at the top of the
row, 0.36 um from each, twice the marker's 0.18 um enclosure of a gate.

x_b is gathered on an li1 bar across the routing channel, which joins the
drain of the two NMOS, the drain of Xnor_a_p at the right end of the p
diffusion and the gate contact of the output inverter. The output gate's
contact and the ISO contact are at the same height, so that their npc
openings merge into one rectangle. The A contact lies right of the
diffusions, where its npc opening runs to the cell side in the kit's band
from 0.975 to 1.345 um. All wiring is li1, and the only met1 is the rails.

.. list-table::
   :header-rows: 1

   * - pin
     - li1 shape (um)
   * - A
     - x from 1.975 to 2.145, y from 0.78 to 1.33
   * - ISO
     - x from 1.06 to 1.23, y from 1.16 to 2.30
   * - X
     - x from 0.085 to 0.255, y from 0.32 to 2.10

Area
----

The cell is 5 sites wide, 2.30 by 2.72 um, 6.256 um². The kit's isolation
cell of the same drive, sky130_fd_sc_hd__lpflow_inputiso1p_1, is also 5
sites, 6.256 um², and the area goal is 6.26 um².

Measured figures
----------------

Each figure below comes from ``signoff sim signoff/tumo.toml BENCH --corner C``
at commit af4d0c0, with the row's bench and corner, on the netlist with wire
resistance that ``signoff extract`` writes. Every input edge is a 50 ps ramp
and the load on X is 10 fF. The area is the boundary that lvs reports in
``signoff run signoff/tumo.toml --only drc,abutment,lvs,goals`` at the same
commit.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - measured
     - limit
     - met or missed
   * - iso1_1_delay, slowest edge from A or ISO
     - ss_100
     - 303.20 ps
     - 350 ps
     - met
   * - iso1_1_delay_cold, stretch row
     - ss_n40
     - 344.59 ps
     - 350 ps
     - met
   * - iso1_1_sleep, ISO = 1, larger of A = 0 and A = VPWR
     - ff_100
     - 28.95 pA
     - 500 pA
     - met
   * - iso1_1_float, ISO = 1, A swept from 0 to VPWR
     - ff_100
     - 28.95 pA
     - 500 pA
     - met
   * - area goal, 2.30 by 2.72 um
     -
     - 6.256 um²
     - 6.26 um²
     - met

The stretch row is printed on every run and gates nothing.

The same benches were run at every corner of the specification. The rows of
this cell are read at ss_100, ss_n40 and ff_100 only, and the other figures
are for reference.

.. list-table::
   :header-rows: 1

   * - corner
     - A rise, A fall (ps)
     - ISO rise, ISO fall (ps)
     - sleep, A = 0 and A = VPWR (pA)
     - float (pA)
   * - tt_27
     - 175.3, 177.9
     - 181.4, 201.7
     - 0.32, 1.29
     - 1.29
   * - ss_100
     - 243.8, 269.7
     - 256.3, 303.2
     - 4.15, 4.34
     - 4.34
   * - ss_n40
     - 306.4, 309.0
     - 312.5, 344.6
     - 0.01, 0.32
     - 0.32
   * - ff_100
     - 127.4, 132.5
     - 133.0, 152.3
     - 28.95, 27.57
     - 28.95
   * - sf_lo
     - 191.2, 161.3
     - 193.1, 183.6
     - 0.09, 3.08
     - 3.08
   * - fs_lo
     - 149.1, 153.7
     - 155.1, 171.3
     - 0.43, 3.07
     - 3.07

ISO falling to X falling is the slowest arc at ss_100 and ss_n40. On it,
x_b rises through both series PMOS, one of them hvt, before Xout_n pulls X
down. At ff_100 the float current is largest at A = 0, where it equals the
sleep current.
