#!/bin/sh
set -u

cd "$(dirname "$0")/../.."
python=${PYTHON_EXE:?PYTHON_EXE must name the Python that has the klayout module}
status=0
log=$(mktemp)
trap 'rm -f "$log"' EXIT

for script in readback pcell_readback magic_compare; do
    echo "== $script"
    "$python" "tests/geometry/$script.py" build/tool || status=1
done

echo "== writer_fault"
sh tests/geometry/writer_fault.sh || status=1

# a fault that cannot be planted or built must stop the test, never pass it
for patch in does_not_compile stale nokit; do
    echo "== writer_fault with $patch.patch"
    result=0
    sh tests/geometry/writer_fault.sh "tests/cases/writer_fault/$patch.patch" > "$log" 2>&1 || result=$?
    tail -n 1 "$log"
    if [ "$result" -ne 2 ]; then
        echo "FAIL writer_fault exited with $result, not 2"
        status=1
    fi
done

exit $status
