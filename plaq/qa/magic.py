import os
import shutil
import subprocess
from pathlib import Path

from .verdict import CannotRun

TIMEOUT = 600


def run(script, folder, what, pdk_root=None):
    """The lines that Magic prints for a Tcl script run in `folder` with the kit's startup file.

    The script must print PLAQ-END as its last step, so that a script that stopped early is an error.
    """
    if shutil.which("magic") is None:
        raise CannotRun("magic is not on PATH")
    root = pdk_root or os.environ.get("PDK_ROOT")
    rc = Path(root or "") / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not root or not rc.is_file():
        raise CannotRun(f"the kit's Magic startup file {rc} is missing")
    path = Path(folder) / "plaq.tcl"
    path.write_text(script)
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(path)],
                                cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CannotRun(f"magic took longer than {TIMEOUT} s to {what}") from None
    lines = result.stdout.splitlines()
    if "PLAQ-END" not in lines:
        raise CannotRun(f"magic did not {what} (exit {result.returncode}):\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return lines
