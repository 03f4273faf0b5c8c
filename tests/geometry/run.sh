#!/bin/sh
# Runs every geometry test from the repository root, with the tool in
# build/tool and the drawn cells under build/mag and build/gds.
set -u

cd "$(dirname "$0")/../.."
python=${PYTHON_EXE:?PYTHON_EXE must name the Python that has the klayout module}
status=0

for script in readback pcell_readback magic_compare; do
    echo "== $script"
    "$python" "tests/geometry/$script.py" build/tool || status=1
done

echo "== writer_fault"
sh tests/geometry/writer_fault.sh || status=1

exit $status
