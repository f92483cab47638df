#!/usr/bin/env bash
# ------------------------------------------------------------------
#  run.sh  Runs the project's own tests and sums their counts
# ------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
summary=build/tests/summary.txt

# --summary repeats the last totals, so they close the output of
# make check after signoff's own report.
if [ "${1:-}" = "--summary" ]; then
    [ -f "$summary" ] || { echo "tests: no summary, the tests did not run"; exit 1; }
    cat "$summary"
    exit 0
fi

# every test, one count line each
mkdir -p build/tests
passed=0
failed=0
status=0
for test in tests/test_*.tcl tests/test_*.py; do
    [ -f "$test" ] || continue
    name=$(basename "$test")
    log=build/tests/${name%.*}.log
    case "$test" in
        *.tcl) tclsh "$test" > "$log" 2>&1 ;;
        *.py)  ${PYTHON_EXE:-python3} "$test" > "$log" 2>&1 ;;
    esac
    code=$?
    line=$(grep -E '^[A-Za-z_]+: [0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "$name: no count line (exit $code), see $log"
        tail -n 20 "$log"
        failed=$((failed + 1))
        status=1
        continue
    fi
    echo "$line"
    set -- $(echo "$line" | sed -E 's/.*: ([0-9]+) passed, ([0-9]+) failed/\1 \2/')
    passed=$((passed + $1))
    failed=$((failed + $2))
    if [ "$code" -ne 0 ] || [ "$2" -ne 0 ]; then
        status=1
        tail -n 30 "$log"
    fi
done

echo "tests: $passed passed, $failed failed" | tee "$summary"
exit $status
