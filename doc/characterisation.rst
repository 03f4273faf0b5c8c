Characterisation
================

``tumo char`` simulates the netlists that ``signoff extract`` writes and
turns them into one Liberty library for each corner and a specify block for
each Verilog model. ``make`` runs it after extraction for every cell at
tt_27, ss_100 and ff_100.

::

    tumo char tu_iso0_1 tu_iso1_1 tu_lsup_1 tu_lsiso0_1 \
        --corners tt_27,ss_100,ff_100 --lib build/lib/tumo_{corner}.lib \
        --verilog build/verilog -j 2

The libraries are committed as lib/tumo_tt_27.lib, lib/tumo_ss_100.lib and
lib/tumo_ff_100.lib, and the models as cells/C.v. ``make views`` copies the
rebuilt ones into place, and signoff's rebuilt check compares the two.

Options
-------

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--corners``
     -
     - corners of the specification, by name
   * - ``--lib``
     -
     - the Liberty file. ``{corner}`` stands for the corner's name and is needed when more than one corner is given
   * - ``--verilog``
     - none
     - folder for the models with their specify blocks, written from the corner whose process is tt
   * - ``--limits``
     - signoff/tumo.limits.toml
     - the specification, which gives each corner's process, VPWR, VDDL and temperature
   * - ``--sources``
     - cells
     - folder of C.cell, for the pins and area, and of C.v
   * - ``--extracted``
     - build/extracted
     - folder of the extracted netlists
   * - ``--work``
     - build/char
     - run folders, one for each cell and corner
   * - ``--slews``, ``--loads``
     - 0.01,0.03,0.1,0.2,0.4,0.8,1.5 and 0.0005,0.003,0.01,0.03,0.1
     - the table indices in ns and pF, each positive and strictly increasing. The slews must hold 0.03 and 0.1 and the loads 0.01
   * - ``-j``
     - 1
     - ngspice processes at a time

Each signal pin in C.cell names its supply, VPWR or VDDL, and each output
its function. Pins are driven and measured at the levels of their own
supply, as the pin table of the plan gives them.

The testbench
-------------

One ngspice process of one thread runs for each cell and corner, because
loading the models costs more than a point. It includes the same model files
as signoff's runs, the kit's continuous models with the corner's parameter
file, and takes the temperature and supplies from the specification. The
deck holds one copy of the cell for each arc, with its own supply sources.
It first sets the first copy's inputs to every input state in turn for the
leakage, and then steps through the grid. At each slew and load it alters
every copy's input ramp and load and runs one transient for all the arcs.
The tool prints a count of points as each process ends.

An arc is an input that switches an output while the other inputs hold a
level that lets it. A cell with more than one such level for an arc gets a
table for each, with a ``when``. In the first release every arc has one.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - delay
     - from 50 % of the input's supply to 50 % of the output's supply
   * - slew
     - 20 % to 80 % of the output's supply. Input slews are straight ramps whose 20 % to 80 % time is the index value
   * - settling
     - each edge has 10 ns, and the output must end within 10 % of its rail or the run fails
   * - leakage
     - an operating point at gmin 1e-18 for every input state, as the sleep benches take it, as power from VPWR with VPB, and from VDDL
   * - pin capacitance
     - the charge that the input source delivers during its own ramp, over the swing, at a 0.1 ns slew and 10 fF on the pin's first arc, for each edge
   * - internal energy
     - the energy from each supply over the edge's 10 ns, less that supply's leakage in the state after the edge, and less the load's C V² from the output's supply on a rising output

The transient takes a largest step of 5 ps. Against a run at 2 ps with
20 ns for each edge, the delays of tu_iso1_1 at tt_27 moved by 0.83 ps at
most and the slews by 0.40 ps. Stepping through the points gave the same
tables as one transient over a copy for every point, within 0.9 %, in a
third of the time.

The slew index has seven points. With five, from 0.01 to 1.5 ns, the
fresh review of the characterisation (rows CR1 to CR8 of the design review)
found that bilinear interpolation read delays up to 13.4 % short between
0.1, 0.4 and 1.5 ns. The points at 0.2 and 0.8 ns brought the worst it found
to 5.8 %.

Library contents
----------------

.. list-table::
   :header-rows: 1

   * - group or attribute
     - value
   * - units
     - ns, V, pF, nW and mA. Energy tables are in pJ
   * - thresholds
     - 50 % for delay, 20 % and 80 % for slew, ``slew_derate_from_library`` 1
   * - ``voltage_map``
     - VPWR, VGND, VDDL, VPB and VNB at the corner's values
   * - ``pg_pin``
     - VPWR and VDDL as primary power, VGND as primary ground, VPB as nwell and VNB as pwell. VPWR is ``std_cell_main_rail`` in a cell with VDDL
   * - signal pins
     - ``related_power_pin`` from the pin's supply and ``related_ground_pin`` VGND. A VDDL input has ``input_signal_level`` VDDL and ``input_voltage_range (1, 1.95)``
   * - shifters
     - ``is_level_shifter``, ``level_shifter_type`` LH and ``level_shifter_data_pin`` on A
   * - isolation cells
     - ``is_isolation_cell``, ``isolation_cell_enable_pin`` on ISO and ``isolation_cell_data_pin`` on A. tu_lsiso0_1 carries both sets, and its ISO is also ``level_shifter_enable_pin``
   * - outputs
     - the function, ``max_transition`` at the largest slew, ``max_capacitance`` at the load where the slowest output slew of any input slew reaches it (the largest load where none does), and ``power_down_function``, which for tu_lsup_1 includes VDDL
   * - power
     - one ``leakage_power`` for each input state and supply, with its ``when`` and ``related_pg_pin``, and the mean of the states' totals as ``cell_leakage_power``. ``internal_power`` likewise has a group for each arc and supply. Every state has VDDL on, so a cell whose VDDL domain is off is not described (row C2 of the design review)

The specify block of each model gives every arc's rise and fall delay at
the tt_27 table entry for a 30 ps slew and a 10 fF load. That is a 50 ps
edge from rail to rail, as in the delay benches, and it suits a fast driver.
A kit buffer on VDDL drives A far more slowly (row CR8), so gate-level
simulation of a VDDL path should take its delays from SDF.

Failures
--------

The command stops with a message and writes no file when a corner is not in
the specification, a cell has no extracted netlist, ngspice ends with an
error or stops before the deck's last line, a measure fails, comes back
missing or cannot be read, an output does not settle, or an index is not
positive and strictly increasing. All files are written together at the end.

Checks
------

Signoff's liberty and arcs checks read the libraries and simulate them again.
In the signoff run of this landing the largest delay or slew difference was
1.76 % (0.33 ps on an 18.7 ps slew of tu_lsup_1, A to X falling, ff_100),
and the largest in ps was 5 ps on a 1.08 ns slew. Signoff found no sharp
bend in the tables, so it asked for no point to be added.

The project's own checks cover what signoff does not simulate in the same
way.

.. list-table::
   :header-rows: 1

   * - check
     - test
     - result in this landing
   * - each specify delay equals its tt_27 table entry
     - tests/cases/char_checks/check.py
     - all 14 delays within 0.5 ps of the table, which is the rounding to 1 ps
   * - the sleep leakage at ff_100 against the spec rows
     - tests/cases/char_checks/check.py
     - iso0_1_sleep 220.04 pA and iso1_1_sleep 28.95 pA from VPWR, and lsup_1_sleep 485.56 pA from VPWR and 15.88 pA from VDDL, each equal to Liberty's state within 0.01 %. tu_lsiso0_1's sleep state has VDDL at 0 V, which no Liberty state holds
   * - the model files are signoff's
     - tests/cases/char_checks/check.py
     - the same 13 files and parameters at each corner
   * - the internal energy of each supply, which signoff sums, against a bench of tu_lsup_1 at tt_27, 30 ps and 10 fF
     - tests/cases/char_checks/check.py with tests/cases/char_checks/lsup_1_energy.sp
     - VPWR 24.15 and 37.06 fJ and VDDL −0.49 and 5.66 fJ for X rising and falling, each within 0.04 fJ of Liberty. VDDL takes back 0.39 fC while A rises
   * - pin capacitance against a delay-matched load, by the method of Lecture 17 of Design and Implementation of VLSI Systems
     - tests/cases/pin_capacitance/match.py
     - Liberty is 1.08 to 1.17 times the matched value, within 20 %

The pin capacitance is taken over the input's ramp only. Charge taken until
the output has settled adds the Miller charge of the switching stage and
came out 21 % to 34 % above the delay-matched value in a trial run, past the
20 % of the project's test. Signoff's own charge over swing, which it gives
as a range over edges and states, runs from 0.73 to 1.23 times the Liberty
value.

Use in a flow
-------------

OpenSTA and OpenROAD read the three libraries with and without the kit's
sky130_fd_sc_hd libraries and print no warning, in the fresh review's runs.
Two limits of those tools bear on a crossing.

* The kit has no sky130_fd_sc_hd library at a VDDL level, so a kit cell in
  the VDDL domain that drives A is timed from a 1.8 V library. The review
  timed a buf_1 on 1.2 V into tu_lsup_1 at 126 ps where ngspice gives
  298 ps, and handed A a 107 ps slew where it sees 445 ps (row CR1).
* OpenROAD's UPF insertion finds shifters only by the cell named in
  ``set_level_shifter_cell``, and with a strategy into the top domain it
  isolates without shifting, even with a VPWR-only isolation cell (row CR2).
  Instantiate the shifters in the netlist, as the block does.

Time
----

For four cells at three corners, ``tumo char -j 2``, which runs two ngspice
processes at a time as two cores would, took 121.8 s on this machine and
228.5 s of processor time. The run holds 245 points a corner. The whole
library of nine cells holds 490, because five of its cells have two inputs,
so it is expected to take about 245 s on two cores, against the budget of
12 minutes.
