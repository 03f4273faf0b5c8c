#!/usr/bin/env bash
# Each case runs in an empty folder of its own, so that any file tumo leaves behind shows.
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
tumo=${TUMO:-$root/build/tool/tumo}
sources=$root/tests/cases/cell_sources

if [[ ! -x $tumo ]]; then
    echo "FAIL  $tumo is not built"
    exit 1
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
count=0
reported=0
failures=0
missed=0

# Listed misses: these fail today and stay in, each reported as a miss that does not fail
# the run.
misses=()

next_case() {
    count=$((count + 1))
    run=$work/$count
    mkdir -p "$run"
}

listed() {
    local miss
    for miss in "${misses[@]}"; do
        [[ $miss == "$1" ]] && return 0
    done
    return 1
}

report() {
    local name=$1 problem=$2
    reported=$((reported + 1))
    if [[ -z $problem ]]; then
        printf 'pass  %s%s\n' "$name" "$(listed "$name" && echo ' (listed as a miss: take it off the list)')"
    elif listed "$name"; then
        printf 'miss  %s: %s\n' "$name" "$problem"
        missed=$((missed + 1))
    else
        printf 'FAIL  %s: %s\n' "$name" "$problem"
        failures=$((failures + 1))
    fi
}

# check_trimmed NAME: the last case's message writes no number with a trailing zero, such as 0.420000
check_trimmed() {
    local untrimmed
    untrimmed=$(grep -oE '(^|[^0-9.])[0-9]+\.[0-9]*0([^0-9.]|$)' "$work/$count.stderr" | grep -oE '[0-9.]+' | head -n 1)
    report "$1" "${untrimmed:+the message writes ${untrimmed}: $(head -n 1 "$work/$count.stderr")}"
}

# run_tumo ARGUMENTS...: runs tumo in the case's folder and lists the files there before
# and after, leaving its exit in status
run_tumo() {
    before=$work/$count.before
    after=$work/$count.after
    find "$run" ! -type d | sort >"$before"
    (cd "$run" && "$tumo" "$@") >"$work/$count.stdout" 2>"$work/$count.stderr"
    status=$?
    find "$run" ! -type d | sort >"$after"
}

# expect_status NAME STATUS TEXT ARGUMENTS...: tumo must exit with STATUS, write TEXT on
# stderr and add no file to the case's folder
expect_status() {
    local name=$1 wanted=$2 text=$3
    shift 3
    run_tumo "$@"

    local problem=""
    if ((status != wanted)); then
        problem="exit status $status, not $wanted"
    elif ! grep -qF -- "$text" "$work/$count.stderr"; then
        problem="stderr does not name '$text': $(head -n 1 "$work/$count.stderr")"
    elif ! cmp -s "$before" "$after"; then
        problem="new files: $(comm -13 "$before" "$after" | tr '\n' ' ')"
    fi
    report "$name" "$problem"
}

# expect_refusal NAME ARGUMENTS...: tumo must exit non-zero with a message on stderr,
# add no file to the case's folder and write none of its outputs
expect_refusal() {
    local name=$1
    shift
    run_tumo "$@"

    local problem=""
    if ((status == 0)); then
        problem="exit status 0"
    elif ((status > 128)); then
        problem="killed by signal $((status - 128))"
    elif [[ ! -s $work/$count.stderr ]]; then
        problem="no message on stderr"
    elif ! cmp -s "$before" "$after"; then
        problem="new files: $(comm -13 "$before" "$after" | tr '\n' ' ')"
    fi

    # the outputs it was pointed at, wherever they lie
    local previous="" argument path
    for argument in "$@"; do
        path=$argument
        [[ $path == /* ]] || path=$run/$path
        if [[ $previous == --out ]]; then
            [[ -e $path ]] && problem="${problem:+$problem, }$argument appeared"
            [[ -e $path.partial ]] && problem="${problem:+$problem, }$argument.partial appeared"
        elif [[ $previous == --build && -d $path && -n $(find "$path" -type f) ]]; then
            problem="${problem:+$problem, }files under $argument"
        fi
        previous=$argument
    done
    report "$name" "$problem"
}

# expect_output NAME "FILES" ARGUMENTS...: tumo must exit 0 and write each file
expect_output() {
    local name=$1 files=$2
    shift 2
    (cd "$run" && "$tumo" "$@") >"$work/$count.stdout" 2>"$work/$count.stderr"
    local status=$?

    local problem="" file
    if ((status != 0)); then
        problem="exit status $status: $(head -n 1 "$work/$count.stderr")"
    else
        for file in $files; do
            if [[ ! -s $run/$file ]]; then
                problem="${problem:+$problem, }$file missing or empty"
                continue
            fi
            # each kind of output starts as its format does
            case $file in
                *.gds) [[ $(head -c 4 "$run/$file" | od -An -tx1 | tr -d ' \n') == 00060002 ]] || problem="${problem:+$problem, }$file has no GDSII header" ;;
                *.mag) [[ $(head -n 1 "$run/$file") == magic ]] || problem="${problem:+$problem, }$file is not a Magic layout" ;;
                *.lef) grep -q '^MACRO ' "$run/$file" || problem="${problem:+$problem, }$file has no MACRO" ;;
            esac
        done
    fi
    report "$name" "$problem"
}

# the command line: 2 for one that cannot be parsed, 1 for a refused input, 0 for help
next_case
expect_status "an unknown command is named" 2 "unknown command 'nosuch'" nosuch

next_case
expect_status "an unknown pcell command is named" 2 "unknown command 'nosuch' (tumo pcell takes fet, via or tap)" pcell nosuch

next_case
expect_status "an unknown option is named" 2 "unknown option '--nosuch'" --nosuch

next_case
expect_status "no command is refused" 2 "no command given (tumo takes pcell, draw or char)"

next_case
expect_status "a word after a whole command is named" 2 "not expected: nosuch" \
    pcell fet --type nfet_01v8 --w 0.42 --l 0.15 --out fet.gds nosuch

next_case
expect_status "a missing argument exits 2" 2 "cell is required" draw

next_case
expect_status "a number that cannot be read exits 2" 2 "--w = abc" pcell fet --type nfet_01v8 --w abc --l 0.15 --out fet.gds

next_case
expect_status "a refused input exits 1" 1 "nokit" pcell fet --type nokit --w 0.42 --l 0.15 --out fet.gds

next_case
(cd "$run" && "$tumo" --help) >"$work/$count.stdout" 2>"$work/$count.stderr"
status=$?
problem=""
((status == 0)) || problem="exit status $status"
grep -q "pcell" "$work/$count.stdout" || problem="${problem:+$problem, }no command list on stdout"
report "help exits 0" "$problem"

# draw
next_case
expect_refusal "draw refuses a missing .cell" draw "$run/nokit.cell" --build "$run/build"

for source in "$sources"/*.cell; do
    [[ $(basename "$source") == inverter.cell ]] && continue
    next_case
    expect_refusal "draw refuses $(basename "$source")" draw "$source" --build "$run/build"
    [[ $(basename "$source") == off_grid.cell ]] && check_trimmed "the refusal of off_grid.cell gives trimmed numbers"
done

# the reason must name the rule, not some other fault of the source
next_case
expect_refusal "draw refuses an island 5 nm too low" draw "$sources/island_low/tu_lsup_1.cell" --build "$run/build"
if ! grep -q "below 0.635 um" "$work/$count.stderr"; then
    report "the refusal of the low island names its rule" "stderr was: $(head -n 1 "$work/$count.stderr")"
fi
check_trimmed "the refusal of the low island gives trimmed numbers"

# A file in place of the build folder stands for an unwritable one, because
# root writes into a read-only folder. /proc takes no new files even from root.
next_case
touch "$run/blocker"
expect_refusal "draw refuses a build folder that is a file" draw "$root/cells/tu_iso0_1.cell" --build "$run/blocker"

next_case
expect_refusal "draw refuses a build folder under /proc" draw "$root/cells/tu_iso0_1.cell" --build /proc/tumo_bad_input

next_case
mkdir -p "$run/build/lef/tu_iso0_1.lef"
expect_refusal "draw refuses a LEF path that is a folder" draw "$root/cells/tu_iso0_1.cell" --build "$run/build"

next_case
expect_output "draw writes tu_iso0_1" "build/gds/tu_iso0_1.gds build/mag/tu_iso0_1.mag build/lef/tu_iso0_1.lef" \
    draw "$root/cells/tu_iso0_1.cell" --build build

next_case
expect_output "draw writes tu_lsup_1" "build/gds/tu_lsup_1.gds build/mag/tu_lsup_1.mag build/lef/tu_lsup_1.lef" \
    draw "$root/cells/tu_lsup_1.cell" --build build

next_case
expect_output "draw writes the inverter" "build/gds/inverter.gds build/mag/inverter.mag build/lef/inverter.lef" \
    draw "$sources/inverter.cell" --build build

# pcell fet
next_case
expect_refusal "fet refuses an unknown type" pcell fet --type nokit --w 0.42 --l 0.15 --out fet.gds

next_case
expect_refusal "fet refuses nfet_01v8_lvt W 0.40" pcell fet --type nfet_01v8_lvt --w 0.40 --l 0.15 --out fet.gds
check_trimmed "the refusal of nfet_01v8_lvt W 0.40 gives trimmed numbers"

next_case
expect_refusal "fet refuses pfet_01v8_lvt L 0.30" pcell fet --type pfet_01v8_lvt --w 0.42 --l 0.30 --out fet.gds
check_trimmed "the refusal of pfet_01v8_lvt L 0.30 gives trimmed numbers"

next_case
expect_refusal "fet refuses nf 0" pcell fet --type nfet_01v8 --w 0.42 --l 0.15 --nf 0 --out fet.gds

next_case
expect_refusal "fet refuses W 0.4213" pcell fet --type nfet_01v8 --w 0.4213 --l 0.15 --out fet.gds
check_trimmed "the refusal of W 0.4213 gives trimmed numbers"

next_case
expect_refusal "fet refuses --w abc" pcell fet --type nfet_01v8 --w abc --l 0.15 --out fet.gds

next_case
expect_refusal "fet refuses an --out folder that does not exist" pcell fet --type nfet_01v8 --w 0.42 --l 0.15 --out "$run/missing/fet.gds"

next_case
touch "$run/blocker"
expect_refusal "fet refuses an --out folder that is a file" pcell fet --type nfet_01v8 --w 0.42 --l 0.15 --out "$run/blocker/fet.gds"

next_case
expect_refusal "fet refuses an --out under /proc" pcell fet --type nfet_01v8 --w 0.42 --l 0.15 --out /proc/tumo_bad_input.gds

next_case
expect_refusal "fet refuses --out ending in .txt" pcell fet --type nfet_01v8 --w 0.42 --l 0.15 --out fet.txt

next_case
expect_output "fet writes nfet_01v8 as GDS" "fet.gds" pcell fet --type nfet_01v8 --w 0.42 --l 0.15 --out fet.gds

next_case
expect_output "fet writes nfet_01v8_lvt at W 0.42 as Magic" "fet.mag" pcell fet --type nfet_01v8_lvt --w 0.42 --l 0.15 --out fet.mag

next_case
expect_output "fet writes pfet_01v8_lvt at L 0.35" "fet.gds" pcell fet --type pfet_01v8_lvt --w 0.42 --l 0.35 --out fet.gds

# pcell via
next_case
expect_refusal "via refuses cuts 2y1" pcell via --from li1 --to met1 --cuts 2y1 --out via.gds

next_case
expect_refusal "via refuses --out ending in .txt" pcell via --from li1 --to met1 --out via.txt

next_case
touch "$run/blocker"
expect_refusal "via refuses an --out folder that is a file" pcell via --from li1 --to met1 --out "$run/blocker/via.gds"

next_case
expect_output "via writes li1 to met1" "via.gds" pcell via --from li1 --to met1 --cuts 2x1 --out via.gds

# pcell tap
next_case
expect_refusal "tap refuses an unknown type" pcell tap --type q --out tap.gds

next_case
expect_refusal "tap refuses cuts 0x1" pcell tap --type n --cuts 0x1 --out tap.gds

next_case
expect_refusal "tap refuses cuts 1x" pcell tap --type p --cuts 1x --out tap.gds

next_case
expect_refusal "tap refuses --out ending in .txt" pcell tap --type n --out tap.txt

next_case
expect_refusal "tap refuses a missing --type" pcell tap --cuts 1x1 --out tap.gds

next_case
expect_output "tap writes an n tap as GDS" "tap.gds" pcell tap --type n --out tap.gds

next_case
expect_output "tap writes a p tap 2x3 as Magic" "tap.mag" pcell tap --type p --cuts 2x3 --out tap.mag

# a case that reported nothing failed too
if ((reported < count)); then
    echo "FAIL  $((count - reported)) cases reported no result"
    failures=$((failures + count - reported))
fi
echo "$count cases, $failures failed, $missed listed misses"
((failures == 0))
