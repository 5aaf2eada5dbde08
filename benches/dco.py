"""Oscillator range bench: every coarse code at both ends of the fine bank, and the sigma-delta's
quarter codes about code 32 in the band nearest 6.5 GHz."""
# 3.5 to 4.7 minutes a crossing on one core (signoff sim, two crossings at a time): 211 to 223 s at tt,
# 219 to 278 s at ss and 211 to 223 s at ff. The sub-unit codes take 9 to 20% of the main run's time
# points (20% at ff, 0.735 V, -40 C)

import argparse
import csv
import sys

from iwadcc import corners, dco, spice
from iwadcc.measure import MeasureError

SENSITIVITY_AT = 6e9
SUB_AT = 6.5e9
SUB_N = 26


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
        results, extras = dco.sweep(corner, folder, settings, f"oscillator bands {tag}",
                                    sensitivity_target=SENSITIVITY_AT, sub_target=SUB_AT)
        rows = {}
        for result in results:
            rows.setdefault(result["coarse"], {})[result["fine"]] = result["frequency"]
        bands = dco.band_table([(code, pair[0], pair[dco.FINE_UNITS]) for code, pair in rows.items()])
        dco.write_table(folder / "dco_bands.csv", bands)
        sub = extras["sub"]
        with open(folder / "dco_sub_reads.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["coarse", "fine", "time_ns", "period_ps"])
            for code, moment, period in sub["reads"]:
                writer.writerow([sub["coarse"], f"{code:g}", f"{moment * 1e9:.4f}", f"{period * 1e12:.6f}"])
        values = dco.figures(bands)
    except (spice.SimulationError, MeasureError, KeyError) as error:
        return corners.failed("dco", error)

    sensitivity = extras["sensitivity"]
    values["supply_mhz_per_mv"] = sensitivity["supply_hz_per_v"] * 1e-9
    values["vbp_mhz_per_mv"] = sensitivity["vbp_hz_per_v"] * 1e-9
    values["sd_step_ps"] = SUB_N * sub["largest_step"] * 1e12
    values["w_half"] = sub["w_half"]
    values["w_quarter"] = sub["w_quarter"]
    print(f"sub-unit codes in band {sub['coarse']} at {sub['frequency'] / 1e9:.4f} GHz, one unit "
          f"{sub['unit_period'] * 1e15:.2f} fs of period, reads within {sub['resolution']:.4f} of a unit rms",
          file=sys.stderr)
    for name in ("f_min_ghz", "f_max_ghz", "overlap_min_pct", "supply_mhz_per_mv", "vbp_mhz_per_mv", "sd_step_ps",
                 "w_half", "w_quarter"):
        print(f"{name} = {values[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
