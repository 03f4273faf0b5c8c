#!/usr/bin/env bash
# Each case characterises tu_lsup_1 at tt_27 into an empty folder of its own and must be refused
# with exit status 1 and a message that names the cause, leaving no Liberty or Verilog file behind.
# Run from the repository after make tool and make extract.
set -u

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
tumo=${TUMO:-$root/build/tool/tumo}
extracted=$root/build/extracted
cell=tu_lsup_1
corner=tt_27

if [[ ! -x $tumo ]]; then
    echo "FAIL  $tumo is not built"
    exit 1
fi
if [[ ! -s $extracted/$cell.spice ]]; then
    echo "FAIL  $extracted/$cell.spice is missing (run make extract)"
    exit 1
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
count=0
reported=0
failures=0

# The stand-in for ngspice answers deck.sp in its working folder as a finished run would:
# every meas as NAME = 1e-10, every print as EXPR = -1e-12, then whatever the deck echoes.
# TUMO_FAKE_NGSPICE picks the fault: fails, garbled (the first measure), missing (the
# first measure), short (no echo), whole (none) or slow, a shifter at tt_27 whose X
# settles at the rails and slews 0.5 ns at every point.
mkdir -p "$work/bin"
cat >"$work/bin/ngspice" <<'EOF'
#!/usr/bin/env bash
mode=${TUMO_FAKE_NGSPICE:?}
if [[ $mode == fails ]]; then
    echo "stand-in ngspice: stopping as asked"
    exit 1
fi
[[ -r deck.sp ]] || { echo "stand-in ngspice: no deck.sp in $PWD"; exit 2; }
awk -v mode="$mode" '
    $1 == "meas" && $2 == "tran" {
        names[++n] = $3
        values[n] = "1e-10"
        if (mode == "slow") {
            if ($3 ~ /_v1$/) values[n] = "1.8"
            else if ($3 ~ /_v2$/) values[n] = "0"
            else if ($3 ~ /_t[12]$/) values[n] = "5e-10"
            else if ($3 ~ /_c1$/) values[n] = "-1e-15"
            else if ($3 ~ /_c2$/) values[n] = "1e-15"
        }
    }
    $1 == "print" { names[++n] = $2; values[n] = "-1e-12" }
    $1 == "echo" { line = $0; sub(/^echo[ \t]+/, "", line); gsub(/"/, "", line); echoes[++e] = line }
    END {
        for (i = 1; i <= n; i++) {
            if (mode == "missing" && i == 1) continue
            printf "%s = %s\n", names[i], (mode == "garbled" && i == 1) ? "1.0e-1O" : values[i]
        }
        if (mode != "short")
            for (i = 1; i <= e; i++) print echoes[i]
    }' deck.sp
EOF
chmod +x "$work/bin/ngspice"

# the case's outputs go to lib and verilog in its folder, which a case may change
next_case() {
    count=$((count + 1))
    run=$work/$count
    mkdir -p "$run/lib" "$run/verilog"
    lib=$run/lib/tumo_{corner}.lib
    verilog=$run/verilog
}

report() {
    local name=$1 problem=$2
    reported=$((reported + 1))
    if [[ -z $problem ]]; then
        printf 'pass  %s\n' "$name"
    else
        printf 'FAIL  %s: %s\n' "$name" "$problem"
        failures=$((failures + 1))
    fi
}

# the first measure of the case's deck, the one the stand-in garbles or leaves out
first_measure() {
    awk '$1 == "meas" && $2 == "tran" { print tolower($3); exit }
         $1 == "print" { print tolower($2); exit }' "$run/work/$cell/$corner/deck.sp" 2>/dev/null
}

# expect_refusal NAME CAUSE [VARIABLE=VALUE...] [-- EXTRA ARGUMENTS...]: tumo char must exit
# non-zero with CAUSE on stderr and write no Liberty or Verilog file
expect_refusal() {
    local name=$1 cause=$2
    shift 2
    local settings=() extra=()
    while (($#)) && [[ $1 != -- ]]; do
        settings+=("$1")
        shift
    done
    (($#)) && shift
    extra=("$@")

    (cd "$run" && env ${settings[@]+"${settings[@]}"} "$tumo" char "$cell" \
        --lib "$lib" --verilog "$verilog" \
        --limits "$root/signoff/tumo.limits.toml" --sources "$root/cells" \
        --work "$run/work" "${extra[@]}") >"$work/$count.stdout" 2>"$work/$count.stderr"
    local status=$?

    local problem=""
    if ((status > 128)); then
        problem="killed by signal $((status - 128))"
    elif ((status != 1)); then
        problem="exit status $status, not 1"
    elif [[ ! -s $work/$count.stderr ]]; then
        problem="no message on stderr"
    elif ! grep -qF -- "$cause" "$work/$count.stderr"; then
        problem="stderr does not name '$cause': $(head -n 1 "$work/$count.stderr")"
    fi
    local written
    written=$(find "$run" -type f \( -name '*.lib' -o -name '*.lib.partial' -o -name '*.v' -o -name '*.v.partial' \) | tr '\n' ' ')
    [[ -n $written ]] && problem="${problem:+$problem, }wrote $written"
    report "$name" "$problem"
}

fake=PATH=$work/bin:$PATH

next_case
expect_refusal "char refuses the corner nokit_27" "nokit_27" -- --corners nokit_27 --extracted "$extracted"

next_case
mkdir -p "$run/empty"
expect_refusal "char refuses a cell with no extracted netlist" "no extracted netlist at $run/empty/$cell.spice" \
    -- --corners "$corner" --extracted "$run/empty"

next_case
expect_refusal "char refuses an ngspice that fails" "ngspice ended with status 1" \
    "$fake" TUMO_FAKE_NGSPICE=fails -- --corners "$corner" --extracted "$extracted"

next_case
expect_refusal "char refuses a garbled measure" "cannot read" \
    "$fake" TUMO_FAKE_NGSPICE=garbled -- --corners "$corner" --extracted "$extracted"
measure=$(first_measure)
if [[ -z $measure ]] || ! grep -qF "cannot read $measure from" "$work/$count.stderr"; then
    report "the refusal of the garbled measure names it" "stderr was: $(head -n 1 "$work/$count.stderr")"
fi

next_case
expect_refusal "char refuses a measure that came back missing" "came back missing" \
    "$fake" TUMO_FAKE_NGSPICE=missing -- --corners "$corner" --extracted "$extracted"
measure=$(first_measure)
if [[ -z $measure ]] || ! grep -qF "measure $measure came back missing" "$work/$count.stderr"; then
    report "the refusal of the missing measure names it" "stderr was: $(head -n 1 "$work/$count.stderr")"
fi

next_case
expect_refusal "char refuses a run cut short" "the run stopped before its end" \
    "$fake" TUMO_FAKE_NGSPICE=short -- --corners "$corner" --extracted "$extracted"

# A folder that does not exist is refused before any run, and is not made.
next_case
rmdir "$run/lib"
expect_refusal "char refuses a --lib folder that does not exist" "--lib $run/lib/tumo_tt_27.lib: the folder $run/lib does not exist" \
    "$fake" TUMO_FAKE_NGSPICE=fails -- --corners "$corner" --extracted "$extracted"
[[ -e $run/lib ]] && report "the refused --lib folder is not made" "$run/lib appeared"
[[ -e $run/work ]] && report "the refusal of the --lib folder runs no simulation" "$run/work appeared"

next_case
lib=$run/lib/{corner}/tumo.lib
mkdir -p "$run/lib/tt_27"
expect_refusal "char refuses a --lib folder of one corner that does not exist" "the folder $run/lib/ss_100 does not exist" \
    "$fake" TUMO_FAKE_NGSPICE=fails -- --corners "$corner,ss_100" --extracted "$extracted"

next_case
rmdir "$run/verilog"
expect_refusal "char refuses a --verilog folder that does not exist" "--verilog $run/verilog: the folder $run/verilog does not exist" \
    "$fake" TUMO_FAKE_NGSPICE=fails -- --corners "$corner" --extracted "$extracted"
[[ -e $run/verilog ]] && report "the refused --verilog folder is not made" "$run/verilog appeared"

next_case
rmdir "$run/verilog"
touch "$run/verilog"
expect_refusal "char refuses a --verilog folder that is a file" "$run/verilog is not a folder" \
    "$fake" TUMO_FAKE_NGSPICE=fails -- --corners "$corner" --extracted "$extracted"

next_case
lib=$run/lib
expect_refusal "char refuses a --lib that is a folder" "--lib $run/lib is a folder" \
    "$fake" TUMO_FAKE_NGSPICE=fails -- --corners "$corner" --extracted "$extracted"

# numbers in messages are trimmed: 0.005, not 0.005000
next_case
expect_refusal "char refuses loads that fall" "load index: 0.005 does not follow 0.01" \
    -- --corners "$corner" --extracted "$extracted" --loads 0.01,0.005

next_case
expect_refusal "char refuses slews without the capacitance point" "slew index lacks 0.4, where the pin capacitance is read" \
    -- --corners "$corner" --extracted "$extracted" --slews 0.01,0.03,0.2

# the largest slew bounds every output's slew, so a grid that stops at 0.4 ns is refused after its run
next_case
expect_refusal "char refuses a largest slew below the output's slew" \
    "tu_lsup_1 X at tt_27: the output slew is 0.5 ns at the smallest load, past the largest slew of 0.4 ns" \
    "$fake" TUMO_FAKE_NGSPICE=slow -- --corners "$corner" --extracted "$extracted" --slews 0.03,0.4 --loads 0.01

# The stand-in's whole answer must pass the measure reader, or the three cases above would
# pass for a fault of the stand-in. Its flat numbers then fail the first check of the figures.
next_case
expect_refusal "the stand-in's whole answer gets past the measure reader" "stood at" \
    "$fake" TUMO_FAKE_NGSPICE=whole -- --corners "$corner" --extracted "$extracted"

# a case that reported nothing failed too
if ((reported < count)); then
    echo "FAIL  $((count - reported)) cases reported no result"
    failures=$((failures + count - reported))
fi
echo "$count cases, $failures failed"
((failures == 0))
