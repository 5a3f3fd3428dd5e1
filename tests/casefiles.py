"""Raw files for the measurement tests, written once a session into a temporary folder."""

import atexit
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

SOURCES = Path(__file__).resolve().parent / "cases"


def build():
    folder = Path(tempfile.mkdtemp(prefix="twisq_cases_"))
    atexit.register(shutil.rmtree, folder, True)
    subprocess.run([sys.executable, str(SOURCES / "make_cases.py"), str(folder)], check=True)

    # ngspice writes its own raw files from a small RC deck
    shutil.copy(SOURCES / "ngspice_cases.spice", folder)
    subprocess.run(["ngspice", "-b", "ngspice_cases.spice"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    for kind in ("dc_binary", "dc_ascii", "ac_binary", "ac_ascii"):
        if not (folder / f"ngspice_{kind}.raw").is_file():
            raise RuntimeError(f"ngspice wrote no ngspice_{kind}.raw")
    return folder


CASES = build()
