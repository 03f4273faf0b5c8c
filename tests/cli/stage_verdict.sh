#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
stage=$root/.ci/stage
work=$(mktemp -d "${TMPDIR:-/tmp}/tumo-stage.XXXXXX")
trap 'rm -rf "$work"' EXIT
export STAGE_RECORD=$work/stages.txt
failures=0

check() {
    local label=$1 expected=$2 actual=$3
    if [[ $actual == "$expected" ]]; then
        echo "ok    $label"
    else
        echo "FAIL  $label: expected '$expected', got '$actual'"
        failures=$((failures + 1))
    fi
}

# one stage, then the word it recorded and the summary's exit status
run() {
    "$stage" --reset
    "$stage" signoff --verdict sh -c "$1" > /dev/null 2>&1
    word=$(awk '{print $2}' "$STAGE_RECORD")
    "$stage" --summary > /dev/null 2>&1
    summary=$?
}

run 'echo checks; echo "SIGNOFF OPEN tumo (not signed off): 11 passed; open: routed, spec"'
check "an open verdict is recorded as OPEN" OPEN "$word"
check "an open verdict passes the summary" 0 "$summary"

run 'echo SIGNOFF PASS tumo'
check "a pass is recorded as PASS" PASS "$word"
check "a pass passes the summary" 0 "$summary"

run 'echo "SIGNOFF FAIL tumo (not signed off): 10 passed; failed: lock"; exit 1'
check "a failure is recorded as FAIL" FAIL "$word"
check "a failure fails the summary" 1 "$summary"

run 'echo SIGNOFF ERROR; exit 2'
check "an unreadable configuration is recorded as ERROR" ERROR "$word"
check "an error fails the summary" 1 "$summary"

run 'echo all done'
check "no verdict line is recorded as a failure" fail "$word"
check "no verdict line fails the summary" 1 "$summary"

run 'echo "SIGNOFF OPEN tumo"; exit 1'
check "an open verdict with a failed exit is a failure" fail "$word"
check "an open verdict with a failed exit fails the summary" 1 "$summary"

run 'echo SIGNOFF OPENED'
check "a garbled verdict is a failure" fail "$word"

run 'echo SIGNOFF PASS; echo "SIGNOFF OPEN tumo (not signed off): open: spec"'
check "the last verdict line counts" OPEN "$word"

run 'echo "SIGNOFF ERROR: the topics are block"; exit 2'
check "a verdict word followed by a colon is not read as a verdict" fail "$word"

# a stage without --verdict keeps pass and fail
"$stage" --reset
"$stage" unit true > /dev/null 2>&1
"$stage" cli false > /dev/null 2>&1
check "a plain stage that exits 0 is recorded as pass" "unit pass" "$(awk 'NR == 1 {print $1, $2}' "$STAGE_RECORD")"
check "a plain stage that exits 1 is recorded as fail" "cli fail" "$(awk 'NR == 2 {print $1, $2}' "$STAGE_RECORD")"

if [[ $failures -gt 0 ]]; then
    echo "$failures stage case(s) failed"
    exit 1
fi
