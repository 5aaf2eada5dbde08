import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "iwadcc.limits.toml"
N_CHOICES = (22, 24, 26)


class CornerError(ValueError):
    pass


class ChoiceError(SystemExit, CornerError):
    """A bad command line or a missing build. Uncaught, it ends the bench with its one line on stderr and
    exit code 1, and callers in Python can still catch it as a CornerError."""


BUILD = ROOT / "build"
# build outputs that benches read, and the sources each is made from
BUILT_FROM = {
    BUILD / "cosim" / "iwadcc_cosim.so": ["rtl/*.sv", "rtl/cosim/iwadcc_cosim.sv"],
    BUILD / "cosim" / "dcc_cosim.so": ["rtl/dcc_cal.sv", "rtl/cosim/dcc_cosim.sv"],
    BUILD / "model" / "dco.osdi": ["model/dco.va"],
}


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    for entry in data["corner"]:
        corners[entry["name"]] = {
            "name": entry["name"],
            "process": entry["process"],
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
            "params": dict(entry.get("params", {})),
        }
    return corners


def corner(name, n_div=None, vdd=None, temp=None, **params):
    corners = load_corners()
    if name not in corners:
        raise CornerError(f"unknown corner '{name}': choose one of {', '.join(corners)}")
    chosen = dict(corners[name])
    chosen["params"] = dict(chosen["params"])
    if n_div is not None:
        given = n_div
        try:
            n_div = int(n_div)
        except ValueError:
            n_div = None
        if n_div not in N_CHOICES:
            raise CornerError(f"unknown N '{given}': choose one of {', '.join(map(str, N_CHOICES))}")
        chosen["params"]["n_div"] = n_div
    if vdd is not None:
        chosen["vdd"] = float(vdd)
    if temp is not None:
        chosen["temp"] = float(temp)
    chosen["params"].update(params)
    return chosen


def from_env(environ=None):
    """The corner of a signoff command bench, or None outside signoff."""
    environ = os.environ if environ is None else environ
    if not environ.get("SIGNOFF_CORNER"):
        return None
    base = corner(environ["SIGNOFF_CORNER"])
    params = {}
    for key in base["params"]:
        value = environ.get("SIGNOFF_" + key.upper())
        if value is None:
            raise CornerError(f"SIGNOFF_{key.upper()} is not set")
        params[key] = float(value)
    base["params"] = params
    base["vdd"] = float(environ["SIGNOFF_VDD"])
    base["temp"] = float(environ["SIGNOFF_TEMP"])
    base["process"] = environ.get("SIGNOFF_PROCESS", base["process"])
    return base


def seed(value):
    """A mismatch seed: a positive integer."""
    try:
        number = int(value)
    except (TypeError, ValueError):
        number = 0
    if number < 1 or str(number) != str(value).strip():
        raise CornerError(f"unknown seed '{value}': choose a positive integer (1, 2, 3, ...)")
    return number


def add_arguments(parser):
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n", default=None, help="division ratio N (22, 24, 26)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--temp", type=float, default=None)


def add_jobs(parser):
    parser.add_argument("--jobs", default=None,
                        help="ngspice processes at once (default: IWADCC_JOBS, which make sets from JOBS, else 1)")


def jobs(value=None):
    """A job count: VALUE, else IWADCC_JOBS, else 1."""
    value = os.environ.get("IWADCC_JOBS", "1") if value is None else value
    try:
        count = int(value)
    except (TypeError, ValueError):
        count = 0
    if count < 1 or str(count) != str(value).strip():
        raise CornerError(f"unknown job count '{value}': choose a positive integer")
    return count


def bench_name(parser):
    """The name a bench's messages start with: its module below benches or iwadcc (cells.bbpd, fit)."""
    module = parser.prog.split()[-1]
    for package in ("benches.", "iwadcc."):
        module = module.removeprefix(package)
    return module.removesuffix(".py")


def failed(name, reason, stream=None):
    """The one line of a failed bench or target, on stderr; returns the exit code."""
    text = "; ".join(line.strip() for line in str(reason).splitlines() if line.strip())
    print(f"{name} failed: {text}", file=stream or sys.stderr, flush=True)
    return 1


def run_main(name, main, errors):
    """MAIN's exit code, with each of the expected ERRORS ended as a failure of NAME in one line."""
    try:
        return main()
    except ChoiceError:
        raise
    except errors as error:
        return failed(name, error)


def fail(name, message):
    raise ChoiceError(f"{name} failed: {message}")


def parse_args(parser, argv=None):
    """PARSER's arguments with the corner, N, seed and job count checked, so that a bad one stops the
    bench with its one-line message in place of argparse's usage or a traceback. PARSER.error ends
    the bench the same way afterwards."""
    name = bench_name(parser)
    parser.error = lambda message: fail(name, message)
    args = parser.parse_args(argv)
    try:
        if getattr(args, "corner", None) is not None:
            corner(args.corner, n_div=getattr(args, "n", None))
        if getattr(args, "n", None) is not None:
            args.n = int(args.n)
        if getattr(args, "seed", None) is not None:
            seed(args.seed)
        count = jobs(getattr(args, "jobs", None))
        if hasattr(args, "jobs"):
            args.jobs = count
    except CornerError as error:
        fail(name, error)
    return args


def missing_build(outputs=(), netlists=True, root=ROOT):
    """What keeps a bench from starting, or None: the first build output that is missing or older
    than one of its sources, and how many more. OUTPUTS are keys of BUILT_FROM, and NETLISTS asks for
    every cell's netlist unless signoff gives its own. ROOT is the tree they are looked for in."""
    root = Path(root)
    wanted = [(Path(output).relative_to(ROOT), [source for pattern in BUILT_FROM[Path(output)]
                                                for source in sorted(root.glob(pattern))]) for output in outputs]
    if netlists and not os.environ.get("SIGNOFF_NETLIST"):
        wanted += [(Path("build", "netlist", f"{schematic.stem}.spice"), [schematic])
                   for schematic in sorted((root / "cells").glob("*.sch"))]
    faults = []
    for relative, sources in wanted:
        built = root / relative
        if not built.exists():
            faults.append(f"{relative} is missing")
            continue
        newer = [source for source in sources if source.stat().st_mtime > built.stat().st_mtime]
        if newer:
            faults.append(f"{relative} is older than {newer[0].relative_to(root)}")
    if not faults:
        return None
    more = f" (and {len(faults) - 1} more)" if len(faults) > 1 else ""
    return f"{faults[0]}{more}: run make build"


def require_build(parser, outputs=(), netlists=True):
    """Stops the bench with one line when a build input it reads is missing or stale."""
    fault = missing_build(outputs, netlists)
    if fault:
        fail(bench_name(parser), fault)


def resolve(args):
    """Corner from signoff's environment when present, else from the command line."""
    found = from_env()
    if found is not None:
        return found
    return corner(args.corner, n_div=args.n, vdd=args.vdd, temp=args.temp)


def main(argv=None):
    """make's check of its settings before GOAL starts: python3 -m iwadcc.corners GOAL CORNER [N] [SEED] [JOBS]."""
    argv = sys.argv[1:] if argv is None else argv
    name = argv[0] if argv else "make"
    given = (argv[1:] + [""] * 4)[:4]
    try:
        if len(argv) < 2:
            raise CornerError("usage: python3 -m iwadcc.corners GOAL CORNER [N] [SEED] [JOBS]")
        corner(given[0], n_div=given[1] or None)
        if given[2]:
            seed(given[2])
        if given[3]:
            jobs(given[3])
    except CornerError as error:
        return failed(name, error)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
