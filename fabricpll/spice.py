"""ngspice runs on the ASAP7 kit, with the corner header signoff would give."""

import os
import re
import resource
import subprocess
import tomllib
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fabricpll.limits.toml"
CELLS = ROOT / "cells"
LEAVES = ("bias", "vtoi", "vco", "qdiv", "release", "qbuf", "tspc", "pfd", "cp", "lpf", "wincmp")
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# ngspice keeps exit code 0 on most of these, so the log decides
FATAL = (
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"^\s*error\b", re.I | re.M),
    re.compile(r"\berror:", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown (subckt|model|parameter)", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"measure .* failed", re.I),
    re.compile(r"\bPPerror\b", re.I),
)


# Echoed by every deck's control script as its last line. ngspice keeps going after an
# aborted analysis and writes no end of its own, so a log without it was cut off.
END_MARKER = "fabricpll-end-of-run"


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SpiceError("PDK_ROOT does not hold the asap7 kit")
    return Path(root)


def corners():
    if not LIMITS.is_file():
        raise SpiceError(f"missing {LIMITS}")
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name, **overrides):
    """The header signoff writes for a corner, for runs made outside signoff."""
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner '{name}' (known: {', '.join(table)})")
    corner = table[name]
    params = dict(corner["params"])
    params.update(overrides)
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [f"* {name}", f".include {model}", ".option seed=1", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def header():
    """Header text: signoff's for this run, else the corner named by FABRICPLL_CORNER."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return Path(path).read_text()
    return corner_header(os.environ.get("FABRICPLL_CORNER", "typical"))


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("FABRICPLL_CORNER", "typical")


def corner_value(key):
    """A corner figure (vdd, temp, or a parameter such as cload) for this run."""
    env = os.environ.get("SIGNOFF_" + key.upper())
    if env not in (None, ""):
        return float(env)
    corner = corners()[corner_name()]
    if key in corner:
        return float(corner[key])
    return float(corner["params"][key])


def netlist(extra=()):
    """Leaf cells as signoff gives them, else read from cells/, then any extra files."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = Path(path).read_text()
    else:
        text = "".join((CELLS / f"{leaf}.sp").read_text() + "\n"
                       for leaf in LEAVES if (CELLS / f"{leaf}.sp").is_file())
    for item in extra:
        text += Path(item).read_text() + "\n"
    return text


def spiceinit():
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
            f"osdi {osdi}\n")


def fatal_line(text):
    """The log's line that holds the first FATAL pattern found, or None."""
    for pattern in FATAL:
        found = pattern.search(text)
        if found:
            return text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())].strip()
    return None


def check_log(text, returncode):
    line = fatal_line(text)
    if returncode != 0:
        # the exit code alone does not say why, so the log's fatal line goes with it
        raise SpiceError(f"ngspice exit code {returncode}" + (f": {line}" if line else ""))
    if line:
        raise SpiceError(f"ngspice log: {line}")
    if not re.search(rf"^{END_MARKER}\s*$", text, re.M):
        raise SpiceError("ngspice log ends before the end of its control script (run cut off)")


def marked(deck):
    """The deck with an echo of END_MARKER as the last line of its control script."""
    lines = deck.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise SpiceError("deck has no .control section, so its end of run can't be checked")
    lines.insert(ends[-1], f"echo {END_MARKER}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder; returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = marked(deck)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log.write_text(proc.stdout)
    check_log(proc.stdout, proc.returncode)
    return proc.stdout


def children_cpu():
    """CPU seconds of this process's finished children (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def process_cpu():
    """CPU seconds of this process and of its finished children (the ngspice runs)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children_cpu()


class Laps:
    """A bench's CPU seconds by part: each call books the time since the last one under a name."""

    def __init__(self):
        self.seconds = {}
        self._mark = process_cpu()

    def __call__(self, name):
        now = process_cpu()
        self.seconds[name] = self.seconds.get(name, 0.0) + now - self._mark
        self._mark = now


def stopped_short(error):
    """Whether a run stopped on ngspice's "Timestep too small", the one failure a finer step mends."""
    return isinstance(error, SpiceError) and "timestep too small" in str(error).lower()


def with_fallback(attempt, folder, step, fallback):
    """attempt(folder, step), and again as attempt(folder / "fallback", fallback) where the
    first stops with a time step too small; (result, the stop's message or None, CPU seconds
    of the stopped attempt). Any other failure, or a stop with no fallback, is raised."""
    before = children_cpu()
    try:
        return attempt(folder, step), None, 0.0
    except SpiceError as error:
        if fallback is None or not stopped_short(error):
            raise
        lost = children_cpu() - before
        return attempt(Path(folder) / "fallback", fallback), str(error), lost


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    """Columns written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing waveform {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            # Report an empty table below as garbled, not as loadtxt's warning.
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(handle, ndmin=2)
        except ValueError as exc:
            raise SpiceError(f"garbled waveform {path}: {exc}") from None
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise SpiceError(f"garbled waveform {path}")
    if any(_number(name) for name in names):
        raise SpiceError(f"no vector names on the first line of {path} (set wr_vecnames)")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"non-finite values in {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


# No shunt: every stack node of the cells has a DC path, and each deck's operating point
# converges without one at the five corners of the lock (doc/integration.rst).
OPTIONS = ".option method=trap\n"

# For the few decks whose operating point still needs a shunt at a corner. Each names its
# reason and the shunt's measured share beside its use.
SHUNT_OPTIONS = ".option method=trap rshunt=1e12\n"

WRDATA_SETUP = "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
