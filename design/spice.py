#---------------------------------------------------------------------------
# spice.py  ngspice runner for hand runs and tables
#---------------------------------------------------------------------------
"""Runs test decks and device sweeps at a locked corner; benches go through signoff sim."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cresa.limits.toml"
OSDI = ROOT / "build" / "mtj_sot.osdi"
MTJ_CARD = ROOT / "models" / "mtj_sot.mod"
SHORT = {"tt": "tt_1p20V_25C", "ss": "ss_1p08V_m40C", "ff": "ff_1p32V_85C",
         "sf": "sf_1p08V_85C", "fs": "fs_1p08V_m40C"}


class SpiceError(RuntimeError):
    pass


#--- corners -----------------------------------------------------------------

def corners():
    """The locked corners, by name, as dicts."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name):
    """A corner by its locked name or its process letters (tt, ss, ...)."""
    name = SHORT.get(name, name)
    every = corners()
    if name not in every:
        raise SpiceError(f"unknown corner {name!r}; known: {', '.join(every)}")
    return every[name]


#--- deck header ---------------------------------------------------------------

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise SpiceError(f"no kit models in {folder}")
    return folder


def header(name, mismatch=False, seed=1, mtj=True):
    """Model and temperature lines of one corner."""
    entry = corner(name)
    process = entry["process"]
    end = "_mismatch" if mismatch else ""
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    folder = kit_models()
    lines = [
        f".lib {folder}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {folder}/cornerMOShv.lib mos_{process}{end}",
        f".lib {folder}/cornerRES.lib res_{res}{end}",
        f".lib {folder}/cornerCAP.lib cap_{cap}{end}",
        f".option seed={seed} method=gear reltol=1e-4",
        f".temp {entry['temp']}",
    ]
    if mtj:
        lines.append(f'.include "{MTJ_CARD}"')
    return "\n".join(lines) + "\n"


def spiceinit(folder, mtj=True):
    """Start-up file: one thread, the kit's OSDI models and the MTJ."""
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in sorted(osdi.glob("*.osdi"))]
    if mtj:
        if not OSDI.exists():
            raise SpiceError(f"{OSDI} is missing; run make build first")
        lines.append(f"osdi '{OSDI}'")
    stdcell = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    lines.append(f"setcs sourcepath = ( $sourcepath '{stdcell}' '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


#--- decks -------------------------------------------------------------------

def inline(path, seen=()):
    """A project deck with its project includes read in and its title dropped."""
    path = Path(path).resolve()
    out = []
    for number, line in enumerate(path.read_text().splitlines()):
        if number == 0 and not seen:
            continue
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            other = (path.parent / match[1]).resolve()
            if other not in seen:
                out.append(inline(other, (*seen, path)))
            continue
        if line.strip().lower() == ".end":
            continue
        out.append(line)
    return "\n".join(out)


LEAVES = ("pinbuf", "bitcell", "decoder", "hbridge", "pcsa_core")


def leaves(text):
    """The project's leaf cells that a deck uses but does not define."""
    found = []
    text = re.sub(r"\n\s*\+", " ", text)
    for name in LEAVES:
        used = re.search(rf"(?im)^\s*x.*\s{name}(\s|$)", text)
        defined = re.search(rf"(?im)^\s*\.subckt\s+{name}\s", text)
        if used and not defined:
            found.append(inline(ROOT / "netlist" / f"{name}.sp", (ROOT,)))
    return "\n".join(found)


def stdcells(text):
    """The kit standard cells that a deck instantiates, as subcircuit text."""
    names = set(re.findall(r"(?im)^\s*x\S*\s.*?\s(sg13g2_\w+)\s*(?:$|\s)", text))
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    source = library.read_text()
    found = []
    for name in sorted(names):
        match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", source)
        if not match:
            raise SpiceError(f"kit cell {name} not found")
        found.append(match[0])
    return "\n".join(found)


def run(body, folder, name="run", params=(), mismatch=False, seed=1, timeout=1800, mtj=True):
    """Run deck text at a corner given in params['corner']; return the log text.
    The project's leaf cells that the deck uses are added from netlist/."""
    body = leaves(body) + "\n" + body
    params = dict(params)
    where = params.pop("corner", "tt")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, mtj)
    # The corner's supply goes last, after the deck, so a deck's own
    # .param vdd can never override it.
    params.setdefault("vdd", corner(where)["vdd"])
    extra = "".join(f".param {key}={value}\n" for key, value in params.items())
    text = f"* {name} at {SHORT.get(where, where)}\n{header(where, mismatch, seed, mtj)}{stdcells(body)}\n{body}\n{extra}.end\n"
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line]
    if done.returncode or bad:
        raise SpiceError(f"ngspice failed on {deck}: {(bad or ['exit ' + str(done.returncode)])[0]}")
    return log


def figures(log):
    """The 'name = number' lines of a log, as a dict of floats (last value wins)."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", log):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return found


def main(argv):
    """spice.py DECK CORNER FOLDER [name=value ...]"""
    if len(argv) < 3:
        print(main.__doc__, file=sys.stderr)
        return 2
    deck, where, folder, *pairs = argv
    params = dict(pair.split("=", 1) for pair in pairs)
    params["corner"] = where
    log = run(inline(deck), folder, Path(deck).stem, params)
    for key, value in figures(log).items():
        print(f"{key} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
