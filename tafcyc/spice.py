"""Running ngspice from the command benches."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERRORS = ("error", "fatal", "timestep too small", "singular matrix", "no convergence")


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and work folder that signoff hands a command bench."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set")
        found[key] = Path(value)
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise SimulationError(f"{found[key]} is missing")
    found["folder"].mkdir(parents=True, exist_ok=True)
    return found


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = pdk / model
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
        lines.append(f"osdi {path}")
    root = Path(__file__).resolve().parent.parent
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def parse_figures(text):
    """Every 'name = number' line of an ngspice log, in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def check_log(text):
    for line in text.splitlines():
        low = line.lower()
        # OSDI and gmin stepping print "Warning: singular matrix" and the like on the way to an
        # operating point; only an error line stops a run.
        if "warning" in low or "no. of data rows" in low:
            continue
        if any(word in low for word in ERRORS) and "error_" not in low:
            raise SimulationError(line.strip())


def run(deck, name, folder, expect=()):
    """Run one deck in batch mode and return its printed figures.

    Raises SimulationError when ngspice fails, its log shows an error,
    or any figure named in expect is missing.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    check_log(log)
    figures = parse_figures(log)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SimulationError(f"{path}: no value for {', '.join(missing)}")
    return figures
