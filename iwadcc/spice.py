import hashlib
import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

from . import corners
from .corners import ROOT

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
NETLIST_DIR = ROOT / "build" / "netlist"
SPICE_DIR = ROOT / "spice"

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# ngspice goes on after many of these, so the log is read for them
LOG_FAULTS = re.compile(
    r"(^|\s)(error|fatal)\b|\bfailed\b|timestep too small|aborted|simulation interrupted"
    r"|could not find|unknown subckt|no such vector|cannot open|no such command",
    re.IGNORECASE,
)
LOG_BENIGN = re.compile(r"unrecognized parameter|Model issue on line|^\s*$", re.IGNORECASE)
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def run_folder(name, corner_name=None):
    """$SIGNOFF_DIR under signoff, else build/runs/NAME[/CORNER]."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "runs" / name
        if corner_name:
            folder = folder / corner_name
    return ready_folder(folder)


def ready_folder(folder):
    """FOLDER made, with the .spiceinit that gives each ngspice run one thread and loads the OSDI device models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder


def header_lines(corner):
    """Model, temperature and parameters: signoff's header, or the same lines made here."""
    if os.environ.get("SIGNOFF_HEADER"):
        return [f".include {os.environ['SIGNOFF_HEADER']}"]
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [
        f"* {corner['name']} temp={corner['temp']:g} vdd={corner['vdd']:g}",
        f".include {model}",
        ".option seed=1",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    for key, value in corner["params"].items():
        lines.append(f".param {key}={value:g}")
    return lines


def _kit_index():
    blocks = {}
    name = None
    body = []
    with open(KIT_CELLS) as handle:
        for line in handle:
            lower = line.lower()
            if lower.startswith(".subckt"):
                name = line.split()[1]
                body = [line]
            elif name is not None:
                body.append(line)
                if lower.startswith(".ends"):
                    blocks[name] = body
                    name = None
    return blocks


def _instance_masters(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    masters = []
    for line in joined:
        if line[:1] and line[:1] in "xX":
            tokens = [t for t in line.split() if "=" not in t and not t.startswith("$")]
            masters.append(tokens[-1])
    return masters


def _kit_device(line):
    if not line[:1] or line[:1] not in "mM":
        return line
    tokens = [t for t in line.split("$")[0].split() if not t.upper().startswith("W=")]
    return "N" + " ".join(tokens) + "\n"


def kit_subckts(names):
    """The kit's own netlists for NAMES and what they instantiate, devices renamed to N."""
    index = _kit_index()
    wanted, order = list(names), []
    while wanted:
        name = wanted.pop()
        if name in order:
            continue
        if name not in index:
            raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
        order.append(name)
        wanted.extend(_instance_masters(index[name][1:]))
    text = []
    for name in reversed(order):
        text.extend(_kit_device(line) for line in index[name])
    return "".join(text)


def _kit_file(names):
    # one file per set of kit cells, renamed into place, so that benches running together never share a half-written file
    names = sorted(names)
    kit = NETLIST_DIR / f"kit_{hashlib.sha1(' '.join(names).encode()).hexdigest()[:12]}.spice"
    if not kit.exists():
        kit.parent.mkdir(parents=True, exist_ok=True)
        # the process and the thread, since a bench builds the decks of its cases in threads of its own
        scratch = kit.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        scratch.write_text(kit_subckts(names))
        os.replace(scratch, kit)
    return kit


def cell_netlist_lines(cells, kit=()):
    """The leaf cells and the kit cells they use (signoff's netlist, or xschem's netlists and the kit),
    with the kit cells KIT that the bench itself instantiates."""
    wanted = set(kit)
    if os.environ.get("SIGNOFF_NETLIST"):
        lines = [f".include {os.environ['SIGNOFF_NETLIST']}"]
        defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(os.environ["SIGNOFF_NETLIST"]).read_text(), re.I | re.M))
        wanted -= defined
    else:
        lines = []
        for cell in cells:
            path = NETLIST_DIR / f"{cell}.spice"
            if not path.exists():
                raise SimulationError(f"{path} is missing: run make netlists")
            lines.append(f".include {path}")
            wanted.update(m for m in _instance_masters(path.read_text().splitlines()) if "ASAP7" in m)
    if wanted:
        lines.insert(0, f".include {_kit_file(wanted)}")
    return lines


def with_mismatch(netlist_text, sigma_name="vth_sigma"):
    """Give every transistor its own threshold offset, drawn from the run's seed."""
    out = []
    for line in netlist_text.splitlines():
        if line[:1] and line[:1] in "nN" and "delvtrand" not in line:
            device = line.split("$")[0].rstrip()
            line = f"{device} delvtrand={{agauss(0, {sigma_name}, 1)}}"
        out.append(line)
    return "\n".join(out) + "\n"


def jobs():
    """ngspice processes a bench may run at once: IWADCC_JOBS (set by make's JOBS), else 1."""
    try:
        return corners.jobs()
    except corners.CornerError as error:
        raise SimulationError(f"IWADCC_JOBS: {error}") from error


def run(deck, folder, timeout=1800, log_name=None):
    """Runs ngspice in batch mode on DECK (text) in FOLDER; returns the log. Fails loudly."""
    folder = Path(folder)
    name = log_name or "deck"
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    partial_path = folder / f"{name}.timeout.log"
    partial_path.unlink(missing_ok=True)

    # stdout is written to the log as ngspice runs, so a long run can be followed with tail -f.
    # stderr is added after it at the end.
    timed_out = False
    with open(log_path, "w") as log_file:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log_file,
                                       stderr=subprocess.PIPE, text=True)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not installed") from error
        try:
            _, errors = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            timed_out = True
            process.kill()
            _, errors = process.communicate()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
    with open(log_path, "a") as log_file:
        log_file.write(errors)
    if timed_out:
        # the output so far is kept under another name, so that no reader takes it for a finished run
        log_path.replace(partial_path)
        raise SimulationError(f"ngspice timed out after {timeout} s on {deck_path}")

    log = log_path.read_text()
    faults = [line for line in log.splitlines() if LOG_FAULTS.search(line) and not LOG_BENIGN.search(line)]
    if process.returncode != 0 or faults:
        detail = "; ".join(faults[:5]) or f"exit code {process.returncode}"
        raise SimulationError(f"ngspice failed on {deck_path}: {detail}")
    return log


def printed(log):
    """Values the deck printed as 'name = number'."""
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def load_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path} is empty or garbled")
    return {name: data[:, index] for index, name in enumerate(names)}
