"""Run ngspice decks for the command benches and read back what they wrote."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


class OperatingPointError(SimulationError):
    """ngspice fell back to a transient operating point."""


# ngspice reports trouble in many forms; any of these voids the run
_FATAL = re.compile(
    r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
    r"could not find a valid modelname|unknown subckt|no such vector)",
    re.IGNORECASE,
)
# co-simulation faults come as warnings but leave the logic dead
_COSIM = re.compile(
    r"mismatched xspice/co-simulator|unable to open input file|can not be reused|can not be run",
    re.IGNORECASE,
)
_BENIGN = re.compile(r"(warning|doAnalyses: iteration limit reached)", re.IGNORECASE)
# Icarus's shim reports a rejected SPICE step as an error, then waits for SPICE to catch up
_SHIM_REVERSAL = re.compile(r"^Error: time reversal \([-+0-9.e]+->[-+0-9.e]+\) in Icarus Shim VPI!$")
_MEASURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)")
# When the operating point fails, ngspice goes on from a transient one without an error, and a
# node behind a long time constant (VREF's filter) stays wherever that left it.
_TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)
_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
_INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
ROOT = Path(__file__).resolve().parent.parent


# VREF AND VREG WINDOWS
# A run whose reference or regulator settles outside its window is void, whatever it measured.
# VREF rises with temperature so that the ring holds its frequency at a fixed code, and VREG
# follows it within 30 mV, so both share one window, centred on the design's VREF at the run's
# temperature. The line below stays within 2.1 mV of VREF at tt and 5.3 mV at ss and ff (bias
# bench, schematic: 1.1668 and 1.2537 V at -40 and 105 C at tt, 1.2505 V at 105 C at ss). The
# half width is about six sigma of the reference's 1% goal, as it was when VREF was flat.
VREF_AT_27C = 1.209
VREF_SLOPE = 0.6e-3  # V/K
WINDOW_HALF_WIDTH = 0.07
_TEMP = re.compile(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", re.IGNORECASE | re.MULTILINE)


def design_vref(temp):
    """The design's VREF at TEMP in degrees C."""
    if temp is None or not np.isfinite(temp):
        raise SimulationError(f"no temperature for the design's VREF: {temp!r}")
    return VREF_AT_27C + VREF_SLOPE * (float(temp) - 27.0)


def supply_window(temp):
    """(low, high) that VREF and VREG must stay inside at TEMP."""
    centre = design_vref(temp)
    return (centre - WINDOW_HALF_WIDTH, centre + WINDOW_HALF_WIDTH)


def header_temperature(text):
    """The one .temp value of a signoff header."""
    values = _TEMP.findall(text)
    if len(values) != 1:
        raise SimulationError(f"the header holds {len(values)} .temp lines, not one")
    return float(values[0])


def cpu_seconds():
    """CPU time of the bench and of every simulation it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def settled_vreg(time, vreg, start, temp):
    """Mean VREG from START on. A sample outside the window at TEMP voids the run."""
    time = np.asarray(time, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if time.shape != vreg.shape:
        raise SimulationError("VREG and its time axis differ in length")
    settled = vreg[time >= start]
    if settled.size < 2 or not np.all(np.isfinite(settled)):
        raise SimulationError(f"no finite VREG samples after {start:g} s")
    low, high = float(settled.min()), float(settled.max())
    window = supply_window(temp)
    if low < window[0] or high > window[1]:
        raise SimulationError(f"VREG between {low:.3f} and {high:.3f} V, outside {window[0]:.3f} to {window[1]:.3f} V at {temp:g} C")
    return float(settled.mean())


def environment():
    """Header, cell netlist, folder and corner that signoff hands a command bench.

    The temperature is the header's .temp, which the simulator uses, and SIGNOFF_TEMP must agree
    with it when set.
    """
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run under signoff: " + ", ".join(missing) + " unset")
    try:
        temp = header_temperature(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    except OSError as exc:
        raise SimulationError(f"header {os.environ['SIGNOFF_HEADER']} can't be read") from exc
    given = os.environ.get("SIGNOFF_TEMP")
    if given is not None and abs(float(given) - temp) > 1e-9:
        raise SimulationError(f"SIGNOFF_TEMP {given} and the header's .temp {temp:g} differ")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "temp": temp,
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def deck_head(env, title, *includes):
    """Title line and includes every bench deck starts with."""
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines) + "\n"


def deck_from_file(path, env, **params):
    """A bench deck from benches/, with its includes resolved and some .param values set.

    A deck file runs by hand from the project root with header.spice and netlist.spice beside
    it (a signoff sim run folder has both). Here those two include lines take the paths signoff
    hands the bench, other project files become absolute, and every name in PARAMS must match a
    one-value .param line of the deck, so a misspelt parameter fails.
    """
    text = Path(path).read_text()
    lines, found = [], set()
    for line in text.splitlines():
        include = _INCLUDE.match(line.strip())
        param = _PARAM.match(line.strip())
        if include:
            target = include.group(1).strip("\"'")
            if target == "header.spice":
                line = f".include {env['header']}"
            elif target == "netlist.spice":
                line = f".include {env['netlist']}"
            elif (ROOT / target).exists():
                line = f".include {ROOT / target}"
        elif param and param.group(1) in params:
            name = param.group(1)
            found.add(name)
            value = params[name]
            line = f".param {name}={value:.9g}" if isinstance(value, float) else f".param {name}={value}"
        lines.append(line)
    missing = sorted(set(params) - found)
    if missing:
        raise SimulationError(f"{path}: no .param line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name, timeout=3600, expect=()):
    """Write DECK as NAME.sp in FOLDER, run it in batch mode and return its measures.

    Measures come from 'name = value' lines of the log. Every name in EXPECT must be
    present, because ngspice keeps a failed measure's old value or drops the line.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    environ = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, capture_output=True, text=True, timeout=timeout, env=environ,
        )
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice passed {timeout} s") from exc
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log_path}")
    check_log(log, name)
    measures = read_measures(log)
    for key in expect:
        if key not in measures:
            raise SimulationError(f"{name}: measure {key} missing, see {log_path}")
    return measures


def check_log(log, name="deck"):
    for line in log.splitlines():
        if _TRANSIENT_OP.search(line):
            raise OperatingPointError(f"{name}: the operating point failed and ngspice fell back to a transient one")
        # ngspice echoes the deck's title line as "Circuit: * title"
        if _SHIM_REVERSAL.match(line.strip()) or line.startswith("Circuit: *"):
            continue
        lowered = line.lower()
        if "failed" in lowered and ("meas" in lowered or "measure" in lowered):
            raise SimulationError(f"{name}: {line.strip()}")
        if _COSIM.search(line) or (_FATAL.search(line) and not _BENIGN.search(line)):
            raise SimulationError(f"{name}: {line.strip()}")


def read_measures(log):
    measures = {}
    for line in log.splitlines():
        match = _MEASURE.match(line)
        if match:
            try:
                measures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return measures


def read_wrdata(path, columns):
    """Read a file from ngspice's wrdata with COLUMNS vectors.

    wrdata writes a scale column before each vector, so the file has 2 * COLUMNS
    columns. Returns the shared scale and one array for each vector.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape} does not hold {columns} vectors")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]
