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
     - 0.01,0.03,0.1,0.4,1.5 and 0.0005,0.003,0.01,0.03,0.1
     - the table indices in ns and pF, each positive and strictly increasing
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
deck holds a copy of the cell for every input state and for every arc and
grid point, each with its own supply sources, and runs one operating point
and one transient for all of them. The tool prints a count of points as
each process ends.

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
     - an operating point at gmin 1e-18 for every input state, as the sleep benches take it, summed over VPWR, VPB and VDDL as power
   * - pin capacitance
     - the charge that the input source delivers during its own ramp, over the swing, at the middle grid point of the pin's first arc, for each edge
   * - internal energy
     - the energy from all supplies over the edge's 10 ns, less the leakage of the state after it, and less the load's C V² on a rising output

The transient takes a largest step of 5 ps. Against a run at 2 ps with
20 ns for each edge, the delays of tu_iso1_1 at tt_27 moved by 0.83 ps at
most and the slews by 0.40 ps.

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
     - VPWR and VDDL as primary power, VGND as primary ground, VPB as nwell and VNB as pwell
   * - signal pins
     - ``related_power_pin`` from the pin's supply and ``related_ground_pin`` VGND. A VDDL input has ``input_signal_level`` VDDL and ``input_voltage_range (1, 1.95)``
   * - shifters
     - ``is_level_shifter``, ``level_shifter_type`` LH and ``level_shifter_data_pin`` on A
   * - isolation cells
     - ``is_isolation_cell``, ``isolation_cell_enable_pin`` on ISO and ``isolation_cell_data_pin`` on A. tu_lsiso0_1 carries both sets
   * - outputs
     - the function, ``max_capacitance`` at the largest load, ``max_transition`` at the largest slew, and ``power_down_function``, which for tu_lsup_1 includes VDDL. At ss_100 the largest load gives slews above 1.5 ns, so the output's ``max_transition`` is the limit that binds
   * - leakage
     - one ``leakage_power`` for each input state with its ``when``, and their mean as ``cell_leakage_power``. Every state has VDDL on, so a cell whose VDDL domain is off is not described (row C2 of the design review)

The specify block of each model gives every arc's rise and fall delay at
the tt_27 table entry for a 30 ps slew and a 10 fF load. That is a 50 ps
edge from rail to rail, as in the delay benches. Both values must be grid
points.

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
2.07 % (0.42 ps on a 20.3 ps slew of tu_iso1_1, ISO to X rising, ff_100), and
the largest in ps was 10 ps on a 2.03 ns slew. Signoff found bends in the
tables and passed every one, so no points were added to the grid.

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
     - iso0_1_sleep 220.04 pA, iso1_1_sleep 28.95 pA and lsup_1_sleep 0.968 nW, each equal to Liberty's state within 0.01 %. tu_lsiso0_1's sleep state has VDDL at 0 V, which no Liberty state holds
   * - the model files are signoff's
     - tests/cases/char_checks/check.py
     - the same 13 files and parameters at each corner
   * - pin capacitance against a delay-matched load, by the method of Lecture 17 of Design and Implementation of VLSI Systems
     - tests/cases/pin_capacitance/match.py
     - Liberty is 1.08 to 1.16 times the matched value, within 20 %

The pin capacitance is taken over the input's ramp only. Charge taken until
the output has settled adds the Miller charge of the switching stage and
came out 21 % to 34 % above the delay-matched value in a trial run, past the
20 % of the project's test. Signoff's own charge over swing, which it gives
as a range over edges and states, runs from 0.73 to 1.23 times the Liberty
value.

Time
----

For four cells at three corners, ``tumo char -j 2``, which runs two ngspice
processes at a time as two cores would, took 172.6 s on this machine and
309.4 s of processor time. The run holds 175 points a corner. The whole library of nine cells holds 350, because five of its cells
have two inputs, so it is expected to take about 345 s on two cores, against
the budget of 12 minutes.
