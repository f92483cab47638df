#!/usr/bin/env bash
# ------------------------------------------------------------------
#  listed.sh  Runs an own check against its pending row
# ------------------------------------------------------------------
# usage: listed.sh KEY COMMAND...
set -u
if [ $# -lt 2 ]; then
    echo "usage: listed.sh KEY COMMAND..." >&2
    exit 2
fi
key=$1
shift
pending=${PENDING:-signoff/pending}
[ -f "$pending" ] || { echo "listed: no $pending" >&2; exit 2; }

# A failing check passes only while KEY is a row of signoff/pending,
# and a passing check must not be listed.
listed=0
if awk -v key="$key" '$1 == key { found = 1 } END { exit !found }' "$pending"; then
    listed=1
fi

"$@"
code=$?
if [ "$code" -eq 0 ] && [ "$listed" -eq 1 ]; then
    echo "listed: $key passes but is still a row of $pending"
    exit 1
fi
if [ "$code" -eq 1 ] && [ "$listed" -eq 1 ]; then
    echo "listed: $key fails and is a row of $pending, a listed miss"
    exit 0
fi
if [ "$code" -ne 0 ]; then
    echo "listed: $key failed (exit $code)"
fi
exit "$code"
