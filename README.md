# tumo

tumo is a library of level-shifter and isolation standard cells for sky130_fd_sc_hd rows on the SKY130 PDK, together with `tumo`, the C++17 tool that draws, places, flavours and characterises them. The cells without VDDL are 2.72 um high and a whole number of unithd sites wide, so they abut the kit's cells in a row. The cells with VDDL are two rows high. ISO is active high and belongs to the VPWR domain. The reference manual is in doc/, and the locked specification is signoff/tumo.limits.toml.

The library has nine cells in two releases. The four cells of the first release are built and characterised, and the five of the second release are planned.

| cell | function | supplies |
|---|---|---|
| tu_lsup_1 | X = A, with A on VDDL and X on VPWR | VDDL, VPWR, VGND |
| tu_iso0_1 | X = A & !ISO, clamped to 0 | VPWR, VGND |
| tu_iso1_1 | X = A \| ISO, clamped to 1 | VPWR, VGND |
| tu_lsiso0_1 | X = A & !ISO, with A on VDDL, shifted and clamped | VDDL, VPWR, VGND |

The VDDL cells are two rows high on the site unithddbl, as the kit's own shifters are. The second release adds tu_lsup_2, tu_lsup_4, tu_lsdn_1, tu_iso0_2 and tu_lsiso1_1. Each has its rows in the specification and its line in signoff/pending until it is built.

## Setting up a fresh machine

Two commands build and check everything from the project's root.

    make
    make test

`make` installs what the machine lacks, builds the tool, draws every cell's views under build/, extracts their netlists with wire resistance through `signoff extract` and characterises them with `tumo char` at tt_27, ss_100, ss_n40 and ff_100. `make test` builds the tool, runs the unit tests, the command-line tests and the tests of the benches' worst-case picks for each built cell, draws, extracts and characterises the cells, checks the characterised figures, runs the geometry tests and ends with `signoff run signoff/tumo.toml`. It prints the time of each stage and a table of all stage times at the end, also when a stage fails. The table gives signoff's verdict word in place of pass.

`signoff` is the project's sign-off tool. It is installed on the machine and is not part of this repository. Only its last line SIGNOFF PASS means signed off. While signoff/pending holds rows, `make test` ends with SIGNOFF OPEN and exits 0. That verdict means that every check ran and that every failure is a row of signoff/pending, with its measured value and its reason. The library is not signed off then, and no release is cut. A failure that is not on the list ends the run with SIGNOFF FAIL and a non-zero exit.

## Running the tool

`make tool` builds the tool as build/tool/tumo. Run it from the project's root by that path, or put build/tool on PATH and call `tumo`. doc/tool.rst describes its commands.

    build/tool/tumo draw cells/tu_iso0_1.cell
    build/tool/tumo pcell fet --type nfet_01v8 --w 0.42 --l 0.15 --out build/nfet.mag

## Make targets

| target | action |
|---|---|
| all | deps, tool, cells, extract and char, in that order (the default) |
| deps | runs .ci/install, which installs the missing Debian packages and the klayout module for $PYTHON_EXE |
| tool | configures and builds build/tool/tumo with CMake, Release, through ccache |
| programs | builds the unit tests and the geometry tests' sample program |
| cells | runs `tumo draw` on every cells/*.cell, writing build/gds, build/mag and build/lef |
| extract | `signoff extract signoff/tumo.toml`, writing build/extracted |
| char | `tumo char` on every cell at tt_27, ss_100, ss_n40 and ff_100, writing build/lib and build/verilog; CHAR_CELLS and CHAR_CORNERS narrow it |
| unit | the unit tests through ctest in build/tool, then tests/cli/bad_input.sh |
| geometry | tests/geometry/run.sh |
| signoff | `signoff run signoff/tumo.toml`, failing when signoff exits non-zero |
| test | the stages tool, unit, cli, the four pick tests, cells, extract, char_cli, char, char_check, pin_caps, geometry and signoff, each timed into build/stages.txt |
| views | copies the rebuilt LEF views, libraries and Verilog models into lef/, lib/ and cells/, after a change |
| bench | times the drawing of every cell and the transistor generator, and writes reports/bench.md |
| clean | removes build/ |

CI runs .ci/run, which calls .ci/install and then `make test` under a 55 minute time-out, prints signoff/pending and exits with the status of `make test`.

## Repository layout

| path | contents |
|---|---|
| cells/ | each cell's schematic (NAME.spice, drawn up apart from the layout), layout source (NAME.cell) and Verilog model (NAME.v) |
| src/ | the tool: geom (layers, shapes and the GDS and Magic writers), pcell, cell (the .cell reader, row template, drawer and LEF writer), spec (the specification's corners), spice (netlists, model files, the ngspice runner and the measure reader) and char (the characteriser and the Liberty and specify writers) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| benches/ | the ngspice decks behind the specification rows |
| tests/unit | the GoogleTest unit tests of the tool |
| tests/cli | the command-line tests of bad input, for `tumo char` with a stand-in ngspice |
| tests/geometry | the geometry tests, which read every drawn view back |
| tests/bench | the benchmark behind `make bench` |
| tests/cases | the project's own test inputs, such as the sizing sweeps, and the checks of the characterised figures |
| tests/fixtures | inputs taken from elsewhere, with the locked copies of the reference documents in tests/fixtures/references |
| tests/faults | the deliberate-bug patches that signoff plants |
| doc/ | the reference manual: tool.rst (commands, row template and the .cell format), characterisation.rst, one page per cell, and design_review.rst |
| lef/ | the committed LEF views, equal to the rebuilt ones |
| lib/ | the committed Liberty libraries at tt_27, ss_100, ss_n40 and ff_100, equal to the rebuilt ones |

Everything that the flow writes goes to build/, which is not committed.

## Tools

| tool | used for |
|---|---|
| Magic | reading the tool's .mag views back in the geometry tests, and DRC and extraction inside signoff |
| Netgen | LVS |
| KLayout | reading the GDS back in the geometry tests, through its Python module |
| ngspice | the benches and characterisation, one thread a run |
| CMake | building the tool |
| ccache | keeping compiled objects in build/ccache, so that a fault's copy of the project recompiles only what its patch changes |
| CLI11 | the tool's command line |
| toml++ | reading the .cell sources and the configuration |
| GoogleTest | the unit tests |

Magic, Netgen and ngspice are run by `signoff` and by the tool, and are installed on the machine like `signoff` itself.
