#!/bin/sh
# Builds a copy of tumo with the .mag writer fault planted and exits 0 only
# when the Magic comparison fails on that copy.
set -eu

repository=$(cd "$(dirname "$0")/../.." && pwd)
fault=$repository/tests/faults/mag_rectangles_moved.patch
python=${PYTHON_EXE:?PYTHON_EXE must name the Python that has the klayout module}
work=$(mktemp -d "${TMPDIR:-/tmp}/tumo-writer-fault.XXXXXX")
trap 'rm -rf "$work"' EXIT

# copy and plant
cp -R "$repository/src" "$repository/CMakeLists.txt" "$repository/tests" "$work/"
if ! (cd "$work" && patch -p1 --forward --quiet < "$fault"); then
    echo "writer fault: $fault does not apply to the source"
    exit 2
fi

# build
if ! cmake -S "$work" -B "$work/build/tool" > "$work/build.log" 2>&1 ||
    ! cmake --build "$work/build/tool" -j2 --target tumo geometry_samples >> "$work/build.log" 2>&1; then
    tail -n 30 "$work/build.log"
    echo "writer fault: the copy with the fault does not build"
    exit 2
fi

# compare, which must find the fault
status=0
"$python" "$work/tests/geometry/magic_compare.py" "$work/build/tool" --cells "$work/build" \
    > "$work/compare.log" 2>&1 || status=$?
case $status in
1)
    failed=$(grep -c '^FAIL ' "$work/compare.log" || true)
    first=$(grep -m 1 -A 1 '^FAIL ' "$work/compare.log" | sed 's/^ *//' | paste -s -d ' ' -)
    echo "writer fault: the Magic comparison failed on $failed layouts with the fault planted, as it must"
    echo "writer fault: the first difference was $first"
    exit 0
    ;;
0)
    tail -n 5 "$work/compare.log"
    echo "writer fault: the Magic comparison passed with the fault planted"
    exit 1
    ;;
*)
    tail -n 20 "$work/compare.log"
    echo "writer fault: the Magic comparison could not run (status $status)"
    exit 2
    ;;
esac
