import math

# Thickness (um) and sheet resistance (ohm/sq), typical, from the kit's
# libs.tech/parasitics/itf/sg13g2_typ.itf
METALS = {
    "Metal2": (0.49, 0.088),
    "Metal3": (0.49, 0.088),
    "Metal4": (0.49, 0.088),
    "TopMetal1": (2.0, 0.018),
    "TopMetal2": (3.0, 0.011),
    # Metal3 and Metal4 joined along their length: one bar from Metal3's bottom to Metal4's top
    # (1.03 um of oxide between them), each layer carrying half
    "Metal3+Metal4": (2.01, 0.044),
}

# STRAPS
# Drawn in layout/pa_core.tcl: part, metal, width (um), length (um), branches in parallel.
# With equal branches the array sees the common part in series with each level's branches in
# parallel.
STRAPS = {
    "rfb": [
        ("pair bar, pair centre to a half cell", "Metal3", 1.0, 8.7, 8),
        ("second level, pair connector", "Metal2", 1.0, 1.5, 4),
        ("second level", "Metal2", 2.75, 17.4, 4),
        ("first level, connector", "Metal2", 1.0, 1.3, 2),
        ("first level", "Metal3", 2.5, 37.7, 2),
        ("common lead, past Rr and XRf", "Metal3", 1.3, 5.0, 1),
        ("common lead, between the bypass caps", "Metal3+Metal4", 4.4, 47.3, 1),
        ("common lead, aside and down to the edge", "Metal3+Metal4", 2.0, 14.5, 1),
    ],
    "emit": [
        ("pair bar, pair centre to a half cell", "TopMetal1", 3.0, 8.7, 8),
        ("second level", "TopMetal2", 3.0, 17.4, 4),
        ("second level, stub to the first level", "TopMetal2", 3.0, 5.0, 2),
        ("first level", "TopMetal2", 3.0, 37.7, 2),
        ("common lead to the bottom edge", "TopMetal2", 6.0, 4.5, 1),
    ],
    "coll": [
        ("pair bar, pair centre to a half cell", "TopMetal1", 3.0, 8.7, 8),
        ("second level", "TopMetal2", 3.0, 17.4, 4),
        ("second level, stub to the first level", "TopMetal2", 3.0, 5.0, 2),
        ("first level", "TopMetal2", 3.0, 37.7, 2),
        ("common lead to the top edge", "TopMetal2", 6.0, 85.3, 1),
    ],
    "vcas": [
        ("pair track, pair centre to an XRd", "Metal2", 0.5, 8.7, 8),
        ("second level with its connector", "Metal2", 0.5, 18.4, 4),
        ("first level with its connector", "Metal2", 0.5, 41.6, 2),
        ("common part, over to the riser and up to the bias block", "Metal4", 0.6, 6.4, 1),
    ],
}


def strip(width, length, thickness):
    """L in pH of a bar, all sizes in um (the formula takes mm and gives nH)."""
    l, s = length * 1e-3, (width + thickness) * 1e-3
    return 1e3 * 0.2 * l * (math.log(2 * l / s) + 0.5 + 0.2235 * s / l)


def main():
    for net, parts in STRAPS.items():
        print(f"{net}:")
        total_l = total_r = 0.0
        for part, metal, width, length, branches in parts:
            thickness, sheet = METALS[metal]
            inductance = strip(width, length, thickness)
            resistance = sheet * length / width
            total_l += inductance / branches
            total_r += resistance / branches
            print(f"  {part:55s} {metal:9s} w {width:4.1f} l {length:5.1f} "
                  f"L {inductance:6.1f} pH  R {resistance * 1e3:7.1f} mohm  x{branches}")
        print(f"  seen by the array: L {total_l:.1f} pH, R {total_r * 1e3:.0f} mohm")


if __name__ == "__main__":
    main()
