import shutil
import subprocess
from pathlib import Path

from lase.errors import LaseError


def run_logged(command: list, folder: Path, log: Path, timeout: float | None, environment: dict | None = None) -> int | None:
    """Run a tool in its folder with its output in a log; None when it ran past the time-out."""
    if shutil.which(command[0]) is None:
        raise LaseError(f"{command[0]} is not on PATH")
    try:
        with Path(log).open("w") as output:
            return subprocess.run(
                command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                stderr=subprocess.STDOUT, timeout=timeout, env=environment,
            ).returncode
    except subprocess.TimeoutExpired:
        return None
