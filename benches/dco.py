"""Oscillator range bench: every coarse code at both ends of the fine bank."""
# 4.5 to 6 minutes a crossing on one core, measured with the machine shared: 269 s at tt,
# 281 s at ff, 0.735 V, -40 C and 368 s at ss, 0.665 V, 125 C

import argparse
import sys

from iwadcc import corners, dco, spice
from iwadcc.measure import MeasureError

SENSITIVITY_AT = 6e9


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.dco", description=__doc__)
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    tag = f"{corner['name']}_{corner['vdd']:g}V_{corner['temp']:g}C"
    folder = spice.run_folder("dco", tag)

    try:
        settings = [(code, fine) for code in range(dco.COARSE_CODES) for fine in (0, dco.FINE_UNITS)]
        results, sensitivity = dco.sweep(corner, folder, settings, f"oscillator bands {tag}",
                                         sensitivity_target=SENSITIVITY_AT)
        rows = {}
        for result in results:
            rows.setdefault(result["coarse"], {})[result["fine"]] = result["frequency"]
        bands = dco.band_table([(code, pair[0], pair[dco.FINE_UNITS]) for code, pair in rows.items()])
        dco.write_table(folder / "dco_bands.csv", bands)
        values = dco.figures(bands)
    except (spice.SimulationError, MeasureError, KeyError) as error:
        return corners.failed("dco", error)

    values["supply_mhz_per_mv"] = sensitivity["supply_hz_per_v"] * 1e-9
    values["vbp_mhz_per_mv"] = sensitivity["vbp_hz_per_v"] * 1e-9
    for name in ("f_min_ghz", "f_max_ghz", "overlap_min_pct", "supply_mhz_per_mv", "vbp_mhz_per_mv"):
        print(f"{name} = {values[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
