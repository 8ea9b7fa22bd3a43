import os
import re
import shutil
import subprocess
from pathlib import Path

from juro.kit import kit_root



class SimulationError(RuntimeError):
    pass


def run(deck: Path, folder: Path) -> str:
    """Run one deck in batch mode in its own folder, with the kit's .spiceinit beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", str(Path(deck).resolve())],
        cwd=folder, env=environment, capture_output=True, text=True,
    )
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error\b|[Ee]rror on line|[Cc]ould not find", output, re.M):
        raise SimulationError(f"ngspice failed on {deck}; see {folder / 'run.log'}")
    return output
