Characterisation
================

``tumo char`` simulates the netlists that ``signoff extract`` writes and
turns them into one Liberty library for each corner and a specify block for
each Verilog model. The netlists are extracted with wire resistance
(``parasitics = "rc"`` in the sign-off configuration), so the tables hold the
delay of the in-cell li1 wiring. ``make`` runs the command after extraction
for every cell at tt_27, ss_100, ss_n40 and ff_100.

::

    tumo char tu_iso0_1 tu_iso1_1 tu_lsup_1 tu_lsiso0_1 \
        --corners tt_27,ss_100,ss_n40,ff_100 --lib build/lib/tumo_{corner}.lib \
        --verilog build/verilog -j 2

The libraries are committed as lib/tumo_tt_27.lib, lib/tumo_ss_100.lib,
lib/tumo_ss_n40.lib and lib/tumo_ff_100.lib, and the models as cells/C.v.
``make views`` copies the rebuilt ones into place, and signoff's rebuilt
check compares the two.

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
     - the Liberty file. ``{corner}`` stands for the corner's name and is needed when more than one corner is given. Its folder must exist
   * - ``--verilog``
     - none
     - an existing folder for the models with their specify blocks, written from the corner whose process is tt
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
     - run folders, one for each cell and corner, made as needed
   * - ``--slews``, ``--loads``
     - 0.01,0.03,0.1,0.2,0.4,0.8,1.5 and 0.0005,0.003,0.01,0.03,0.1
     - the table indices in ns and pF, each positive and strictly increasing
   * - ``-j``
     - 1
     - ngspice processes at a time

The slews must hold 0.03 ns, where the specify delays are read, and 0.4 ns,
where the pin capacitance is read, and the loads must hold 0.01 pF. The
largest slew is every pin's ``max_transition`` and sets each output's
``max_capacitance``, so it must be at least the slowest output slew at the
smallest load.

Each signal pin in C.cell names its supply, VPWR or VDDL, and each output
its function. Pins are driven and measured at the levels of their own
supply. In the first release A of tu_lsup_1 and of tu_lsiso0_1 belongs to
VDDL, and every other signal pin, ISO included, belongs to VPWR.

Corners
-------

The corners are read from the specification. The four that the libraries
are made at are these.

.. list-table::
   :header-rows: 1

   * - corner
     - kit section
     - VPWR (V)
     - VDDL (V)
     - temperature (°C)
   * - tt_27
     - tt
     - 1.80
     - 1.20
     - 27
   * - ss_100
     - ss
     - 1.60
     - 1.08
     - 100
   * - ss_n40
     - ss
     - 1.60
     - 1.08
     - −40
   * - ff_100
     - ff
     - 1.95
     - 1.32
     - 100

ss_n40 matches the kit's sky130_fd_sc_hd__ss_n40C_1v60 library. In this kit
the cold slow corner is the slower one, most of all for the shifters.

The testbench
-------------

The extracted netlist is simulated as signoff writes it, except that every
wire resistor below 1 Ω is raised to 1 Ω. Wires of a few milliohms beside
a gmin of 1e-18 leave the matrix too ill-conditioned for currents of a
picoampere, and the result then depends on the linear solver. Without the
floor, ``signoff run signoff/tumo.toml --only liberty,arcs`` at commit
910f11e found tu_lsup_1's leakage with A low at ss_n40 to be 1.85 pW in
Liberty against 1.37 pW in its own run. With it, the same command at
commit 3106dc6 finds 1.344 against 1.365 pW. A 1 Ω wire adds 10 fs to an
edge into 10 fF.

One ngspice process of one thread runs for each cell and corner, because
loading the models costs more than a point. It includes the same model files
as signoff's runs, the kit's continuous models with the corner's parameter
file, and takes the temperature and supplies from the specification. The
deck holds one copy of the cell for each arc, with its own supply sources.
It first sets the first copy's inputs to every input state in turn for the
leakage, and then steps through the grid. At each slew and load it alters
every copy's input ramp and load and runs one transient for all the arcs,
with a largest step of 5 ps. The tool prints a count of points as each
process ends.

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
     - the charge that the input source delivers during its own ramp, over the swing, at a 0.4 ns slew and 10 fF on the pin's first arc, for each edge
   * - internal energy
     - the energy from each supply over the edge's 10 ns, less that supply's leakage in the state after the edge, and less the load's C V² from the output's supply on a rising output

The pin capacitance is taken over the input's ramp only, because charge
taken until the output has settled adds the Miller charge of the switching
stage, which the driver does not see as load. It is read at 0.4 ns, the
middle of the slew index and near the edge that a kit buffer on VDDL hands
A, because a faster ramp ends before the pull-downs of a shifter draw their
Miller charge. On tu_lsup_1's A at ss_n40 the whole swing takes 8.08 fF in
signoff's arcs check, against 5.97 fF over a 0.1 ns ramp (commit 910f11e)
and 6.77 fF over a 0.4 ns ramp (commit 3106dc6).

The slew index has points at 0.2 and 0.8 ns between 0.1, 0.4 and 1.5 ns,
because bilinear interpolation across the wider gaps reads delays short.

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
     - ``related_power_pin`` from the pin's supply and ``related_ground_pin`` VGND. A VDDL input has ``input_signal_level`` VDDL and an ``input_voltage_range``
   * - shifters
     - ``is_level_shifter``, ``level_shifter_type`` LH, ``level_shifter_data_pin`` on A and an ``output_voltage_range`` on X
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

Voltage ranges
--------------

A voltage range states the levels that a pin's supply was characterised at,
which is the span of that supply over the corners of the same run. An input
that belongs to VDDL carries ``input_voltage_range`` with the span of VDDL.
The output of a cell that shifts, whose inputs and output are not all on one
supply, carries ``output_voltage_range`` with the span of its own supply. An
input on VPWR, such as ISO, carries no range, and neither does any pin of a
cell that does not shift. Every library of one run carries the same ranges.

.. list-table::
   :header-rows: 1

   * - pin
     - attribute
     - range at the four corners (V)
   * - A of tu_lsup_1 and tu_lsiso0_1
     - ``input_voltage_range``
     - 1.08 to 1.32
   * - X of tu_lsup_1 and tu_lsiso0_1
     - ``output_voltage_range``
     - 1.6 to 1.95

The cells must still flip with VDDL at 1.00 V, which the specification's
flip rows hold, but no library is characterised there, so the ranges do not
claim it. A run at fewer corners states a narrower range, and a run at one
corner states that corner's level alone.

Failures
--------

The command stops with a message on standard error, exit status 1 and no
file written when

* a corner is not in the specification,
* the folder of ``--lib`` or ``--verilog`` does not exist or is not a folder,
  or ``--lib`` names a folder, all found before any simulation,
* a cell has no extracted netlist,
* ngspice ends with an error or stops before the deck's last line,
* a measure fails, comes back missing or cannot be read,
* an output does not settle,
* an index is not positive and strictly increasing or lacks a point that a
  figure is read at, or
* an output is slower at the smallest load than the largest slew.

All files are written together at the end.

Checks
------

Signoff's liberty and arcs checks read the libraries and simulate them again.
The project's own checks cover what signoff does not simulate in the same
way. They read the committed libraries and models.

.. list-table::
   :header-rows: 1

   * - check
     - test
   * - each specify delay equals its tt_27 table entry, within the rounding to 1 ps
     - tests/cases/char_checks/check.py
   * - the sleep leakage at ff_100 against the spec rows, within 5 %. tu_lsiso0_1's sleep state has VDDL at 0 V, which no Liberty state holds
     - tests/cases/char_checks/check.py
   * - the model files and temperature of each corner are signoff's
     - tests/cases/char_checks/check.py
   * - every pin's voltage ranges against the spans of VPWR and VDDL over the four libraries
     - tests/cases/char_checks/check.py
   * - the internal energy of each supply, which signoff sums, against a bench of tu_lsup_1 at tt_27, 30 ps and 10 fF, within 5 % or 0.5 fJ
     - tests/cases/char_checks/check.py with tests/cases/char_checks/lsup_1_energy.sp
   * - pin capacitance against a delay-matched load, by the method of Lecture 17 of Design and Implementation of VLSI Systems, within 0.8 to 1.25 times
     - tests/cases/pin_capacitance/match.py

These figures come from ``python3 tests/cases/char_checks/check.py`` and
``python3 tests/cases/pin_capacitance/match.py`` in ``make test`` at commit
a4d9a36.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - specify delays
     - all 14 within 0.45 ps of the table
   * - sleep leakage
     - iso0_1_sleep 220.04 pA and iso1_1_sleep 28.95 pA from VPWR, and lsup_1_sleep 485.52 pA from VPWR and 15.88 pA from VDDL, each equal to Liberty's state within 0.02 %
   * - cold leakage
     - iso1_1_sleep with A at 0 at ss_n40, 0.007269 pA, equal to Liberty's !A & ISO within 0.01 %
   * - model files
     - the same 13 files and 5 parameters at each of the four corners
   * - voltage ranges
     - every pin of the four cells agrees in all four libraries
   * - internal energy
     - VPWR 24.05 and 37.01 fJ and VDDL −0.49 and 5.66 fJ for X rising and falling, each within 0.10 fJ of the bench. VDDL takes back 0.39 fC while A rises
   * - pin capacitance
     - Liberty is 1.12 to 1.24 times the matched value, with tu_iso0_1's ISO nearest the bound

In ``signoff run signoff/tumo.toml`` at commit a4d9a36 the liberty check
passes and the arcs check passes 208 of its 209 items. The largest delay or
slew difference is 1.66 % (22.07 against 21.71 ps, the slew of tu_lsup_1 A
to X falling at ff_100), and the largest in ps is 6.8 ps on a 504 ps delay
of tu_iso1_1 at ss_n40. Signoff's charge over swing is at most 1.19 times
Liberty's pin capacitance, on tu_lsup_1's A at ss_n40.

The item that fails is tu_iso1_1's leakage with A low and ISO asserted at
ss_n40. The cell draws 7.3 fA there. Signoff reads the state at the default
gmin and at 1e-15, where the gmin current is as large as the cell's, and
finds 0.0200 pW against Liberty's 0.0116 pW. The item is on the pending list
as a 'tool:' row, and the cold leakage check above stands in for it.

Use in a flow
-------------

Signoff's liberty check reads every library with OpenSTA and Yosys, and
OpenSTA prints no warning. Two limits of those tools bear on a crossing.

* The kit has no sky130_fd_sc_hd library at a VDDL level, so a kit cell in
  the VDDL domain that drives A is timed from a 1.8 V library, which reads
  its delay and the slew that it hands A far too short (row CR1).
* OpenROAD's UPF insertion finds shifters only by the cell named in
  ``set_level_shifter_cell``, and with a strategy into the top domain it
  isolates without shifting, even with a VPWR-only isolation cell (row CR2).
  Instantiate the shifters in the netlist, as the block does.

Time
----

In ``make test`` at commit a4d9a36 on eight cores, ``tumo char -j 8``
characterised the four cells at the four corners, 980 points, in 148 s.
``make characterise JOBS=8`` at commit 3106dc6 took 113 s and 648 s of
processor time, about 0.66 s a point. The extracted resistors add nodes to
every transient, so a point costs about twice what it did on the netlists
without wire resistance. The run holds 245 points a corner. The whole
library of nine cells holds 490, because five of its cells have two inputs.
