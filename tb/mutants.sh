#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
runs=${1:?usage: tb/mutants.sh RUN_FOLDER}
jobs=2
python=$root/build/venv/bin/python

fail() {
    echo "Error: $1" >&2
    exit 1
}

[ -x "$python" ] || fail "$python is missing: run make setup first"
[ -r "$root/build/layout/farna_core.spice" ] || fail "the extracted core is missing: run make all first"
shopt -s nullglob
patches=("$root"/tests/mutants/*.patch)
[ ${#patches[@]} -gt 0 ] || fail "no patch in tests/mutants"
mkdir -p "$runs" || fail "cannot make $runs"
runs=$(cd "$runs" && pwd)

# SCRATCH COPY
# The project without its git data and build, plus the extracted core that
# the bench simulates and a link to the virtual environment.
copy_tree() {
    local tree=$1
    rsync -a --delete --exclude /.git --exclude /build/ "$root/" "$tree/" &&
        mkdir -p "$tree/build" &&
        rsync -a "$root/build/layout" "$tree/build/" &&
        ln -sfn "$root/build/venv" "$tree/build/venv"
}

# ONE RUN
# Writes the verdict line of the logic benches to verdict and that of the
# reset-code test to reset_code. A run that did not happen is an error,
# never a kill.
run_one() {
    local name=$1 patch=$2
    local folder=$runs/$name
    local tree=$folder/tree
    local logs=$folder/logic/spec/logic/tt/logic
    rm -rf "$folder"
    mkdir -p "$folder"

    if ! copy_tree "$tree" > "$folder/copy.log" 2>&1; then
        echo "error: the scratch copy failed, see $folder/copy.log" > "$folder/verdict"
        echo "error: no scratch copy" > "$folder/reset_code"
        return
    fi
    if [ -n "$patch" ] &&
        ! (cd "$tree" && patch -p1 --batch --forward --fuzz=0 -i "$patch") > "$folder/patch.log" 2>&1; then
        echo "error: the patch does not apply, see $folder/patch.log" > "$folder/verdict"
        echo "error: the patch does not apply" > "$folder/reset_code"
        return
    fi

    # LOGIC BENCHES
    (cd "$tree" && PATH=$root/build/venv/bin:$PATH timeout 900 \
        signoff sim signoff/farna.toml logic --corner tt --samples 0 -j 1 --out "$folder/logic") \
        > "$folder/signoff.log" 2>&1
    local failures unknowns checks
    failures=$(grep -x -E 'failures = [0-9]+' "$logs/bench.log" 2>/dev/null)
    unknowns=$(grep -x -E 'reset_unknowns = [0-9]+' "$logs/reset.log" 2>/dev/null)
    checks=$(cat "$logs/bench.log" "$logs/reset.log" 2>/dev/null | grep '^FAIL' |
        sed -E 's/^FAIL [0-9.]+ ns: //; s/ \((state|logic) .*$//' | awk '!seen[$0]++' | head -n 3 |
        paste -s -d ';' | sed 's/;/; /g')
    if [ ! -x "$logs/bench/Vfarna_tb" ] || [ ! -s "$logs/reset.vvp" ]; then
        echo "error: a bench did not build, see $folder/signoff.log" > "$folder/verdict"
    elif [ "$(echo "$failures" | grep -c .)" -eq 1 ] && [ "$(echo "$unknowns" | grep -c .)" -eq 1 ]; then
        if [ "$failures" = "failures = 0" ] && [ "$unknowns" = "reset_unknowns = 0" ]; then
            echo "survived  ${failures#failures = } failures, ${unknowns#reset_unknowns = } unknowns" > "$folder/verdict"
        else
            echo "killed    ${failures#failures = } failures, ${unknowns#reset_unknowns = } unknowns: $checks" \
                > "$folder/verdict"
        fi
    elif grep -q -E '^FAIL|did not finish|\$fatal|%Error' "$logs/bench.log" "$logs/reset.log" 2>/dev/null; then
        echo "killed    a bench stopped before its count: ${checks:-$(tail -n 1 "$logs/bench.log")}" > "$folder/verdict"
    else
        echo "error: no count from the benches, see $folder/signoff.log" > "$folder/verdict"
    fi

    # RESET-CODE TEST
    (cd "$tree" && "$python" -m pytest -q -rf -p no:cacheprovider tests/test_reset_code.py) \
        > "$folder/pytest.log" 2>&1
    case $? in
        0) echo "passes" > "$folder/reset_code" ;;
        1) echo "fails: $(grep '^FAILED' "$folder/pytest.log" | sed -E 's/^FAILED [^:]*::([^ ]+).*/\1/' |
               paste -s -d ' ')" > "$folder/reset_code" ;;
        *) echo "error: pytest did not run, see $folder/pytest.log" > "$folder/reset_code" ;;
    esac
}

# CLEAN TREE
# Every verdict means something only if the clean tree passes both.
echo "mutants: clean tree, then ${#patches[@]} mutants, $jobs at a time, in $runs"
run_one clean ""
if [ "$(cut -c1-8 "$runs/clean/verdict")" != "survived" ] || [ "$(cat "$runs/clean/reset_code")" != "passes" ]; then
    fail "the clean tree does not pass: $(cat "$runs/clean/verdict"); reset-code test $(cat "$runs/clean/reset_code")"
fi

# MUTANTS
for patch in "${patches[@]}"; do
    while [ "$(jobs -r -p | wc -l)" -ge $jobs ]; do
        wait -n
    done
    run_one "$(basename "$patch" .patch)" "$patch" &
done
wait

# VERDICTS
status=0
print_verdicts() {
    echo
    echo "$1"
    for patch in "${patches[@]}"; do
        name=$(basename "$patch" .patch)
        verdict=$(cat "$runs/$name/$2" 2>/dev/null || echo "error: no verdict")
        printf '%-36s %s\n' "$name" "$verdict"
        case $verdict in error*) status=1 ;; esac
    done
}
print_verdicts "logic benches at tt" verdict
print_verdicts "tests/test_reset_code.py" reset_code
exit $status
