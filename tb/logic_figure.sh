#!/bin/sh
set -u

name=$1
log=$2
status=$3
require=${4:-}

fail() {
    echo "Error: $1" >&2
    if [ -r "$log" ]; then
        tail -n 20 "$log" >&2
    fi
    exit 1
}

case $require in
    ''|--require-zero) ;;
    *) fail "unknown option '$require'" ;;
esac
[ -r "$log" ] || fail "$log is missing"

# FAILED CHECKS
grep '^FAIL' "$log"

# FIGURE
case $status in
    0) ;;
    ''|*[!0-9]*) fail "run status '$status' is not a number" ;;
    *) fail "run of $log ended with status $status" ;;
esac
count=$(grep -c -E "^$name( |=|\$)" "$log")
[ "$count" -eq 1 ] || fail "$count lines of $name in $log, expected 1"
figure=$(grep -x -E "$name = [0-9]+" "$log") || fail "$name in $log is not a count"
echo "$figure"

# HAND RUNS
# make logic asks for a zero count. signoff judges the figure itself, so its
# runs print the count and pass.
if [ "$require" = --require-zero ] && [ "$figure" != "$name = 0" ]; then
    fail "$figure, 0 required"
fi
