#!/bin/sh
set -eu

repository=$(cd "$(dirname "$0")/../.." && pwd)
fault=${1:-$repository/tests/faults/mag_rectangles_moved.patch}
if [ ! -f "$fault" ]; then
    echo "writer fault: the patch $fault is missing"
    exit 2
fi
fault=$(cd "$(dirname "$fault")" && pwd)/$(basename "$fault")
python=${PYTHON_EXE:?PYTHON_EXE must name the Python that has the klayout module}
work=$(mktemp -d "${TMPDIR:-/tmp}/tumo-writer-fault.XXXXXX")
trap 'rm -rf "$work"' EXIT

# copy and plant
cp -R "$repository/src" "$repository/CMakeLists.txt" "$repository/tests" "$work/"
if ! (cd "$work" && patch -p1 --forward --quiet < "$fault"); then
    echo "writer fault: $fault does not apply to the source"
    exit 2
fi

# The copy shares the tree's compiler cache. Paths under the copy are hashed
# as relative ones, so only the sources that the patch changes recompile.
launcher=
if command -v ccache > /dev/null 2>&1; then
    export CCACHE_DIR="${CCACHE_DIR:-$repository/build/ccache}"
    export CCACHE_BASEDIR="$work"
    launcher=-DCMAKE_CXX_COMPILER_LAUNCHER=ccache
    echo "writer fault: building the copy through ccache, with the cache in $CCACHE_DIR"
else
    echo "writer fault: ccache is not on the PATH, so the copy builds from scratch"
fi

# build
if ! cmake -S "$work" -B "$work/build/tool" -DCMAKE_BUILD_TYPE=Release $launcher > "$work/build.log" 2>&1 ||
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
