"""SKY130 model headers and ngspice runs"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def library():
    """Return the kit's combined model library under PDK_ROOT.

    Stops with a message where PDK_ROOT is unset, since no kit path is assumed.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("error: PDK_ROOT is not set; point it at the folder that holds sky130A")
    return Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"


# Leaf cells, as signoff/lias.toml lists them
CELLS = ("lias_reference", "lias_amplifier", "lias_pass", "lias_divider", "lias_power_good")

CORNER_FILE = ROOT / "signoff" / "corners.toml"


def read_corners(path=CORNER_FILE):
    """Return the corners of the locked corner file as a dict by name.

    Each corner gives its process, vdd, temp, res (typ where the file sets no
    passive corner) and its parameters, such as dose_dvth and dose_mu.
    """
    with open(path, "rb") as file:
        table = tomllib.load(file)
    corners = {}
    for entry in table.get("corner", []):
        if entry.get("res", "typ") != entry.get("cap", entry.get("res", "typ")):
            raise ValueError(f"{path}: corner {entry['name']} sets res and cap apart")
        corners[entry["name"]] = {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"],
                                  "res": entry.get("res", "typ"), **entry.get("params", {})}
    if not corners:
        raise ValueError(f"{path}: no corner")
    return corners


CORNERS = read_corners()


def _section(path, name):
    """Yield the cards of one library section with its calls written out."""
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if body is None:
        raise RuntimeError(f"section {name} is missing from {path}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process="tt", res="typ", mismatch=False):
    """Return the model cards for a process, with the passive corner swapped in.

    The kit's .lib call takes about 12 s in ngspice, so the section is
    expanded into plain includes, which load in well under a second.
    """
    lines = "\n".join(_section(library(), process + ("_mm" if mismatch else "")))
    if res != "typ":
        lines = lines.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
        lines = lines.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
    return lines + "\n"


def corner_header(corner, mismatch=False, seed=1, res=None):
    """Return models, temperature and parameters for a named corner, its passives swapped by res."""
    values = CORNERS[corner]
    lines = [header(values["process"], res or values["res"], mismatch)]
    lines.append(f".option seed={seed}")
    lines.append(f".temp {values['temp']}")
    return "\n".join(lines) + "\n"


def corner_parameters(corner):
    """Return the .param line of a named corner, to follow a deck's own defaults."""
    values = CORNERS[corner]
    return f".param vdd={values['vdd']} dose_dvth={values['dose_dvth']} dose_mu={values['dose_mu']}\n"


def spiceinit(folder, osdi=()):
    """Write the start-up file that every run uses, loading the compiled models in osdi."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{Path(path).resolve()}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(deck_text, folder, name="run", timeout=600, osdi=()):
    """Run a deck in batch mode in its own folder and return the log text.

    A non-zero exit or an error line in the log raises RuntimeError.
    """
    folder = spiceinit(folder, osdi)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}/{name}: " + (bad[0] if bad else f"exit {done.returncode}"))
    return log


NUMBER_LINE = r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)"


def all_values(log):
    """Return every name = number line of a log as a dict of lists, in order."""
    found = {}
    for match in re.finditer(NUMBER_LINE, log):
        found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def values(log):
    """Return the name = number lines of a log as a dict of floats, the last value of each."""
    return {name: numbers[-1] for name, numbers in all_values(log).items()}
