#---------------------------------------------------------------------------
# runs.py  one signoff sim call and the figures of its run logs
#---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RunError(RuntimeError):
    pass


def simulate(config, bench, out, corners, jobs, at=(), samples=None):
    """One signoff sim call; the figures of each run folder, keyed by its name."""
    folder = ROOT / out
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "-j", str(jobs),
               "--out", out]
    for setting in at:
        command += ["--at", setting]
    if samples is not None:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RunError(f"{bench}: signoff sim exit {done.returncode}: {(done.stdout + done.stderr)[-400:]}")

    runs = {}
    for log in sorted(folder.glob(f"spec/{bench}/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        text = log.read_text()
        if re.search(r"(?im)^\s*error\b|fatal|timestep too small", text):
            raise RunError(f"{bench}: {log.relative_to(ROOT)} holds an error")
        runs[log.parent.name] = {name: float(value) for name, value in
                                 re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}
    if not runs:
        raise RunError(f"{bench}: no run logs under {out} ({done.stdout[-300:]})")
    return runs
