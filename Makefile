TUMO := build/tool/tumo
CONFIG := signoff/tumo.toml
JOBS := $(shell nproc)
CELLS := $(patsubst cells/%.cell,%,$(wildcard cells/*.cell))
DRAWINGS := $(CELLS:%=draw-%)

UNIT := ctest --test-dir build/tool --output-on-failure
EXTRACT := signoff extract $(CONFIG)
GEOMETRY := tests/geometry/run.sh
SIGNOFF := signoff run $(CONFIG)
CHAR_CELLS := $(CELLS)
CHAR_CORNERS := tt_27,ss_100,ss_n40,ff_100
CHAR := $(TUMO) char $(CHAR_CELLS) --corners $(CHAR_CORNERS) --lib build/lib/tumo_{corner}.lib --verilog build/verilog -j $(JOBS)

# the build and the checks run one after another; cmake and signoff use the cores themselves
.NOTPARALLEL:

# A fault's copy of the project, made by signoff run from here, inherits this
# tree's compiler cache, and paths under the root are hashed as relative ones,
# so the copy recompiles only the sources that its patch changes.
export CCACHE_DIR ?= $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)

.PHONY: all deps tool programs cells extract char characterise unit geometry signoff test bench views clean $(DRAWINGS)

all: deps tool cells extract char

deps:
	.ci/install

# A copy of the project (signoff plants its faults in one) must not build the
# sources of the tree it was copied from, so a cache made elsewhere is dropped.
tool:
	@if [ -f build/tool/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' build/tool/CMakeCache.txt; then rm -rf build/tool; fi
	cmake -S . -B build/tool -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null
	cmake --build build/tool -j $(JOBS) --target tumo

# the unit tests and the geometry tests' sample program
programs: tool
	cmake --build build/tool -j $(JOBS) --target unit_tests geometry_samples

cells: $(DRAWINGS)
	$(if $(CELLS),,$(error cells/ holds no .cell source to draw))

$(DRAWINGS): draw-%: tool
	$(TUMO) draw cells/$*.cell

extract: cells
	$(EXTRACT)

char: extract
	$(MAKE) --no-print-directory characterise

# tumo char writes into folders that exist, as every tumo command does
characterise:
	mkdir -p build/lib build/verilog
	$(CHAR)

unit: programs
	$(UNIT)
	tests/cli/bad_input.sh

geometry: cells programs
	$(GEOMETRY)

signoff: char
	$(SIGNOFF)

# every stage runs and is timed; one whose prerequisite stage failed is recorded as not run
test:
	.ci/stage --reset
	-.ci/stage tool $(MAKE) --no-print-directory tool programs
	-.ci/stage unit --needs tool $(UNIT)
	-.ci/stage cli --needs tool sh -c 'tests/cli/bad_input.sh && tests/cli/stage_verdict.sh'
	-.ci/stage iso_picks python3 tests/cases/iso0_1_sizing/picks.py
	-.ci/stage lsup_picks python3 tests/cases/lsup_1_sizing/picks.py
	-.ci/stage iso1_picks python3 tests/cases/iso1_1_sizing/picks.py
	-.ci/stage lsiso_picks python3 tests/cases/lsiso0_1_sizing/picks.py
	-.ci/stage cells --needs tool $(MAKE) --no-print-directory cells
	-.ci/stage extract --needs cells $(EXTRACT)
	-.ci/stage char_cli --needs extract tests/cli/char_bad_input.sh
	-.ci/stage char --needs extract $(MAKE) --no-print-directory characterise
	-.ci/stage char_check --needs char sh -c 'python3 tests/cases/char_checks/test_check.py && python3 tests/cases/char_checks/check.py'
	-.ci/stage pin_caps --needs char sh -c 'python3 tests/cases/pin_capacitance/test_match.py && python3 tests/cases/pin_capacitance/match.py'
	-.ci/stage geometry --needs cells $(GEOMETRY)
	-.ci/stage signoff --needs char --verdict $(SIGNOFF)
	.ci/stage --summary

bench: tool
	tests/bench/bench.sh

# the committed abstracts, libraries and models, renewed after a change
views: char
	mkdir -p lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v cells/

clean:
	rm -rf build
