#!/usr/bin/env python3
#---------------------------------------------------------------------------
# drive_ratio.py  restore PMOS against first-stage NMOS, W/L and current
#---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

# Device roles in the core: kind, gate net, and the two channel nets.
ROLES = {
    "P2": ("pmos", "s1", {"q", "vdd"}),
    "P3": ("pmos", "s0", {"qb", "vdd"}),
    "N2": ("nmos", "qb", {"q", "bl_q"}),
    "N3": ("nmos", "q", {"qb", "blb_q"}),
}
PAIRS = (("P2", "N2"), ("P3", "N3"))


class RatioError(RuntimeError):
    pass


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", text.strip().lower())
    if not match:
        raise RatioError(f"unreadable size {text!r}")
    value = float(match[1])
    return value if match[2] else value * 1e6


def core_devices(netlist_text):
    """MOS devices of the pcsa_core subcircuit: kind, nets, total W and L."""
    body = re.search(r"(?ims)^\.subckt\s+pcsa_core\b(.*?)^\.ends", netlist_text)
    if not body:
        raise RatioError("no pcsa_core subcircuit")
    lines = re.sub(r"\n\+", " ", body[1]).splitlines()
    devices = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or len(fields) < 6:
            continue
        model = fields[5].lower()
        if "sg13_lv_" not in model:
            continue
        values = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in values or "l" not in values:
            raise RatioError(f"device without w or l: {line.strip()}")
        devices.append(dict(kind="pmos" if "pmos" in model else "nmos",
                            drain=fields[1].lower(), gate=fields[2].lower(), source=fields[3].lower(),
                            w=microns(values["w"]), l=microns(values["l"])))
    return devices


def roles(devices):
    """Total width and the one length of each role; a missing role fails."""
    found = {}
    for role, (kind, gate, channel) in ROLES.items():
        parts = [device for device in devices
                 if device["kind"] == kind and device["gate"] == gate
                 and {device["drain"], device["source"]} == channel]
        if not parts:
            raise RatioError(f"{role} not found in the core")
        lengths = {round(device["l"], 4) for device in parts}
        if len(lengths) != 1:
            raise RatioError(f"{role} has fingers of different lengths {sorted(lengths)}")
        found[role] = dict(w=sum(device["w"] for device in parts), l=lengths.pop())
    return found


def wl_ratio(found):
    return min(found[p]["w"] / found[p]["l"] / (found[n]["w"] / found[n]["l"]) for p, n in PAIRS)


#--- DC run ----------------------------------------------------------------------

def deck(found, vdd):
    # Each device alone at full gate drive with half the supply across it, so
    # the ratio compares the devices, not the circuit around them.
    lines = [f"* restore drive ratio\n.include \"{os.environ['SIGNOFF_HEADER']}\"",
             f"vdd vdd 0 {vdd}", f"vhalf half 0 {vdd / 2}"]
    for role, size in found.items():
        sense = f"v{role.lower()}"
        if ROLES[role][0] == "nmos":
            lines.append(f"{sense} half d{role} 0")
            lines.append(f"x{role} d{role} vdd 0 0 sg13_lv_nmos w={size['w']:g}u l={size['l']:g}u")
        else:
            lines.append(f"{sense} d{role} half 0")
            lines.append(f"x{role} d{role} 0 vdd vdd sg13_lv_pmos w={size['w']:g}u l={size['l']:g}u")
    lines += [".control", "op"]
    lines += [f"print abs(i(v{role.lower()}))" for role in found]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def currents(log):
    found = {}
    for role in ROLES:
        match = re.search(rf"(?im)^abs\(i\(v{role.lower()}\)\)\s*=\s*([0-9.eE+-]+)", log)
        if not match:
            raise RatioError(f"no current for {role} in the DC log")
        found[role] = float(match[1])
        if not found[role] > 0:
            raise RatioError(f"{role} carries no current")
    return found


def main():
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = roles(core_devices(netlist))
    path = folder / "drive_ratio.sp"
    path.write_text(deck(found, vdd))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "drive_ratio.log").write_text(log)
    if done.returncode or re.search(r"(?i)\berror\b", log):
        raise RatioError("the DC run failed; see drive_ratio.log")
    amps = currents(log)
    for role, size in found.items():
        print(f"{role.lower()}_wl = {size['w'] / size['l']:.3f}")
    print(f"wl_ratio = {wl_ratio(found):.3f}")
    print(f"id_ratio = {min(amps[p] / amps[n] for p, n in PAIRS):.3f}")


if __name__ == "__main__":
    try:
        main()
    except RatioError as problem:
        print(f"drive ratio: {problem}", file=sys.stderr)
        sys.exit(1)
