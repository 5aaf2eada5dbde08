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
    """A bad command line. Uncaught, it ends the bench with its one line on stderr and exit code 1, and
    callers in Python can still catch it as a CornerError."""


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
        try:
            n_div = int(n_div)
        except ValueError:
            n_div = None
        if n_div not in N_CHOICES:
            raise CornerError(f"unknown N: choose one of {', '.join(map(str, N_CHOICES))}")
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


def fail(message):
    raise ChoiceError(f"error: {message}")


def parse_args(parser, argv=None):
    """PARSER's arguments with the corner, N and seed checked, so that a bad one stops the bench
    with make's one-line message in place of argparse's usage or a traceback."""
    parser.error = fail
    args = parser.parse_args(argv)
    try:
        if getattr(args, "corner", None) is not None:
            corner(args.corner, n_div=getattr(args, "n", None))
        if getattr(args, "n", None) is not None:
            args.n = int(args.n)
        if getattr(args, "seed", None) is not None:
            seed(args.seed)
    except CornerError as error:
        fail(error)
    return args


def resolve(args):
    """Corner from signoff's environment when present, else from the command line."""
    found = from_env()
    if found is not None:
        return found
    return corner(args.corner, n_div=args.n, vdd=args.vdd, temp=args.temp)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if not argv:
            raise CornerError("usage: python3 -m iwadcc.corners CORNER [N] [SEED]")
        corner(argv[0], n_div=argv[1] if len(argv) > 1 and argv[1] else None)
        if len(argv) > 2 and argv[2]:
            seed(argv[2])
    except CornerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
