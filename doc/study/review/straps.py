#!/usr/bin/env python3
# ------------------------------------------------------------------
#  straps.py  Supply strap pitch of a shared Metal1 rail
# ------------------------------------------------------------------
import math
import sys

RAIL_WIDTH_UM = 1.44
METAL1_MA_PER_UM = 1.0
CONTACT_MA = 0.3
DERATING_120C = 0.6
SHEET_OHM_120C = 0.18
CURRENT_UA_PER_UM = 40.0
DROP_LIMIT_MV = 2.0
SITE_UM = 0.48


def side_current_ma(pitch_um):
    # a rail fed at both ends sends half of each segment's current to each strap
    return CURRENT_UA_PER_UM * pitch_um / 2.0 / 1000.0


def drop_mv(pitch_um):
    # uniform load between two straps, largest drop at the middle
    amps_per_um = CURRENT_UA_PER_UM * 1e-6
    return amps_per_um * SHEET_OHM_120C * pitch_um ** 2 / (8.0 * RAIL_WIDTH_UM) * 1000.0


def main():
    rating_ma = METAL1_MA_PER_UM * RAIL_WIDTH_UM * DERATING_120C
    current_pitch = 2.0 * rating_ma * 1000.0 / CURRENT_UA_PER_UM
    drop_pitch = math.sqrt(DROP_LIMIT_MV / 1000.0 * 8.0 * RAIL_WIDTH_UM
                           / (CURRENT_UA_PER_UM * 1e-6 * SHEET_OHM_120C))
    sites = math.floor(min(current_pitch, drop_pitch) / SITE_UM + 1e-9)

    print(f"rail_rating_ma = {rating_ma:.3f}")
    print(f"strap_total_ma = {2.0 * rating_ma:.3f}")
    print(f"contact_ma = {CONTACT_MA * DERATING_120C:.3f}")
    print(f"pitch_current_um = {current_pitch:.2f}")
    print(f"pitch_drop_um = {drop_pitch:.2f}")
    print(f"pitch_um = {sites * SITE_UM:.2f}")
    print(f"pitch_sites = {sites}")
    for label, length in (("50", 50.0), ("pitch", sites * SITE_UM)):
        print(f"side_current_{label}_ma = {side_current_ma(length):.3f}")
        print(f"drop_{label}_mv = {drop_mv(length):.2f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.stderr.write("usage: straps.py (no arguments)\n")
        sys.exit(2)
    sys.exit(main())
