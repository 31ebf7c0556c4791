# ---------------------------------------------------------------------------
# ngspice.py  run folders and batch runs of kit decks
# ---------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

KIT = "ihp-sg13g2"


ERROR_RE = re.compile(r"^\s*(error|fatal)\b|\berror:|aborted|"
                      r"timestep too small|simulation interrupted", re.I)


class NgspiceError(RuntimeError):
    """A deck that cannot be written, run or read."""


def check_errors(text, error=NgspiceError):
    """Raises on the first line of ngspice output that reports an error."""
    for line in text.splitlines():
        if ERROR_RE.search(line):
            raise error(f"ngspice reported: {line.strip()}")


def fill_template(template, fields, error=NgspiceError):
    """Template text with every @FIELD@ replaced, or error."""
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise error(f"template fields left unfilled: {' '.join(left)}")
    return text


def kit_spiceinit(error=NgspiceError):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise error(f"no kit .spiceinit at {path}")
    return path


def run_batch(folder, deck, error=NgspiceError):
    """ngspice -b on one thread in folder: output, exit status, wall, CPU."""
    folder = Path(folder)
    init = kit_spiceinit(error).read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    program = shutil.which("ngspice")
    if program is None:
        raise error("ngspice is not on the PATH")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    done = subprocess.run([program, "-b", deck], cwd=folder,
                          env=environment, capture_output=True, text=True)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ((after.ru_utime - before.ru_utime)
           + (after.ru_stime - before.ru_stime))
    text = done.stdout + "\n" + done.stderr
    (folder / "ngspice.log").write_text(text)
    return text, done.returncode, wall, cpu
