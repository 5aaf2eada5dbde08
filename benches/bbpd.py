# run time: 6.8 (tt), 7.3 (ss) and 6.9 (ff) minutes for 20 samples, one ngspice process (signoff sim, the three
# corners side by side with one counter cell bench)
import argparse
import re
import sys
import time
from pathlib import Path

from iwadcc import corners, measure, spice

from .cells.bbpd import CELLS, DONE, circuit_lines, comparisons, run, search_lines, thresholds

DRAW = re.compile(r"^\s*delvtrand\s+(\S+)", re.MULTILINE)


def inlined(lines):
    """The netlist include lines replaced by their mismatched text."""
    out = []
    for line in lines:
        if line.lower().startswith(".include"):
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            out.append(spice.with_mismatch(path.read_text()))
        else:
            out.append(line)
    return out


def sample_circuit(corner, netlist, seed):
    # ngspice takes the first seed option it reads, so this one goes ahead of the corner header
    lines = [f"bbpd mismatch sample, seed {seed}", f".option seed={seed}"]
    lines += spice.header_lines(corner)
    lines += netlist + circuit_lines(corner, comparisons())
    return lines


def record(seed):
    return f"seed{seed}.txt"


def deck(corner, folder, seeds):
    netlist = inlined(spice.cell_netlist_lines(CELLS))
    for seed in range(2, seeds + 1):
        Path(folder, f"sample{seed}.cir").write_text("\n".join(sample_circuit(corner, netlist, seed) + [".end"]) + "\n")
    lines = sample_circuit(corner, netlist, 1) + [".control", "set wr_singlescale", "set wr_vecnames"]
    for seed in range(1, seeds + 1):
        if seed > 1:
            lines += ["remcirc", f"source sample{seed}.cir"]
        lines += ["show n.xpd.n10 : delvtrand"]
        lines += search_lines(corner, f"s{seed}", record(seed))
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.bbpd", description=__doc__)
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    seeds = int(corner["params"]["bbpd_seeds"])
    start = time.time()
    folder = spice.run_folder("bbpd", corner["name"])
    try:
        for seed in range(1, seeds + 1):
            (folder / record(seed)).unlink(missing_ok=True)
        log = run(deck(corner, folder, seeds), folder, timeout=1800, log_name="bbpd")
        draws = [float(value) for value in DRAW.findall(log)]
        if len(draws) != seeds or len(set(draws)) != seeds or 0.0 in draws:
            raise measure.MeasureError(f"mismatch draws are missing or repeat across seeds: {draws}")
        found = [thresholds(corner, log, spice.load_wrdata(folder / record(seed)), f"s{seed}")
                 for seed in range(1, seeds + 1)]
    except (spice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        return corners.failed("bbpd", error)
    for seed, (early, late) in enumerate(found, start=1):
        print(f"seed = {seed}")
        print(f"threshold_early_ps = {early:.3f}")
        print(f"threshold_late_ps = {late:.3f}")
        print(f"offset_ps = {max(abs(early), abs(late)):.3f}")
    print(f"bbpd: {seeds} samples in {time.time() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
