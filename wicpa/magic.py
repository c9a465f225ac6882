"""Runs Magic in batch (`magic -dnull -noconsole`) with the kit's magicrc, in a run folder of its own."""

import os
import re
import shutil
import subprocess
from pathlib import Path


class MagicError(RuntimeError):
    pass


# Lines by which Magic reports a command it could not carry out, without raising a Tcl error.
COMPLAINTS = re.compile(r"^(Unrecognized layer|Unknown layer|Error|Bad |Cannot |Can't |No such )", re.M)


def magicrc() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set: the kit's magicrc can't be found")
    rc = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise MagicError(f"the kit's magicrc is missing: {rc}")
    return rc


def run(tcl: str, folder: Path, outputs: list[str], name: str = "run",
        max_lines_of_log: int = 40) -> Path:
    """Write `tcl` to FOLDER/NAME.tcl and run Magic on it there.

    Fails, naming the cause, when magic is not on PATH, the script hits a Tcl error,
    Magic exits non-zero, Magic prints a complaint (COMPLAINTS), or any of `outputs`
    (paths relative to FOLDER) is missing.
    """
    exe = shutil.which("magic")
    if exe is None:
        raise MagicError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for out in outputs:
        (folder / out).unlink(missing_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(tcl)
    proc = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = folder / f"{name}.log"
    log.write_text(proc.stdout + proc.stderr)
    tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-max_lines_of_log:])
    if "WICPA-TCL-ERROR" in proc.stderr or proc.returncode != 0:
        raise MagicError(f"magic failed on {script} (exit {proc.returncode}):\n{tail}")
    said = COMPLAINTS.search(proc.stdout + proc.stderr)
    if said:
        line = (proc.stdout + proc.stderr)[said.start():].splitlines()[0]
        raise MagicError(f"magic complained on {script}: {line}")
    missing = [out for out in outputs if not (folder / out).is_file()]
    if missing:
        raise MagicError(f"magic wrote no {', '.join(missing)} in {folder}:\n{tail}")
    return log
