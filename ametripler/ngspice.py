# ngspice runs
import os
import shutil
import subprocess

from ametripler.kit import Kit


class SimulationError(RuntimeError):
    pass


def spiceinit(kit=None):
    """Lines of a .spiceinit that loads the kit's compiled device models and keeps one thread."""
    kit = kit or Kit()
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(kit.osdi, name)
        if not os.path.isfile(path):
            raise SimulationError(f"the kit's compiled model {path} is not there")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run(text, folder, name="run.sp", init=None, outputs=(), tolerated=()):
    """Run a deck in its own folder; fail on a non-zero exit, an error line or a missing output.

    A line holding one of TOLERATED (lower case) is not an error: the deck's own control script
    answers for it, as a search that retries a step does.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init if init is not None else spiceinit())
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name.rsplit(".", 1)[0] + ".out"), "w") as handle:
        handle.write(log)

    # ngspice exits 0 after some failed analyses, so read its log too
    errors = [line for line in log.splitlines()
              if (line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
                  or "timestep too small" in line.lower())
              and not any(mark in line.lower() for mark in tolerated)]
    if result.returncode != 0 or errors:
        tail = (errors or log.strip().splitlines() or ["no output"])[-3:]
        raise SimulationError(f"ngspice failed in {folder}: {' | '.join(tail)}")
    missing = [output for output in outputs if not os.path.isfile(os.path.join(folder, output))]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} in {folder}")
    return log
