#!/bin/sh
# ------------------------------------------------------------------
#  run.sh  Run one issue 7 deck at one size set and corner
# ------------------------------------------------------------------
# usage: run.sh DECK record|gain3|narrow ss|tt [WORKDIR]
set -eu
if [ $# -lt 3 ]; then
    echo "usage: run.sh DECK record|gain3|narrow ss|tt [WORKDIR]" >&2
    exit 1
fi
deck=$1
size_set=$2
corner=$3
here=$(cd "$(dirname "$0")" && pwd)
work=${4:-/tmp/review7/$size_set-$corner}
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=ihp-sg13g2

for file in "$deck" "sizes_$size_set.sp" "corner_$corner.sp" cells.sp; do
    test -f "$here/$file" || { echo "run.sh: no $file in $here" >&2; exit 1; }
done

# kit init with one thread, beside the deck
mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/.spiceinit"
echo "set num_threads=1" >> "$work/.spiceinit"
cp "$here/cells.sp" "$here/$deck" "$work/"
cp "$here/sizes_$size_set.sp" "$work/sizes.sp"
cp "$here/corner_$corner.sp" "$work/corner.sp"
cd "$work" && ngspice -b "$deck"
