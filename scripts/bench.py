import os
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BIN = Path(sys.executable).parent
SAMPLE = ["nor4_1", "a2111oi_2", "mux2i_1", "clkinv_8", "ebufn_2"]
SEED = SAMPLE + ["dlxtp_1"]


def timed(command: list, cwd: Path) -> tuple:
    """Run a command and return its wall time and the CPU time of it and its children."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        sys.exit(f"bench: {' '.join(command)} exited {result.returncode}\n{result.stdout[-2000:]}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def main() -> int:
    lase = str(BIN / "lase")
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        build = Path(scratch) / "build"
        reports = Path(scratch) / "reports"
        rows.append(("extraction of the six seed cells", *timed([lase, "--build", str(build), "extract", *SEED], ROOT)))
        rows.append(("lase lvs of the six seed cells", *timed([lase, "--build", str(build), "lvs"], ROOT)))
        leak = [lase, "--build", str(build), "leak", "--temp", "25,110", "--reports", str(reports), *SAMPLE]
        rows.append(("leakage of the five sample cells, empty cache", *timed(leak, ROOT)))
        rows.append(("the same, every deck from the cache", *timed(leak, ROOT)))
    steps = [
        ("pytest", [str(BIN / "python"), "-m", "pytest", "-q", "-p", "no:cacheprovider"]),
        ("make sample (extraction, LVS and leakage, cache as left by earlier runs)", ["make", "sample"]),
        ("signoff run signoff/lase.toml", ["signoff", "run", "signoff/lase.toml"]),
    ]
    environment_path = f"{BIN}:{os.environ.get('PATH', '')}"
    os.environ["PATH"] = environment_path
    ci = [(name, *timed(command, ROOT)) for name, command in steps]
    lines = [
        "# Benchmark",
        "",
        f"Written by scripts/bench.py (`make bench`) on a machine with {os.cpu_count()} cores.",
        "CPU time is that of the command and all its children. Each ngspice run uses one thread.",
        "",
        "## Leakage flow",
        "",
        "| step | wall s | CPU s |",
        "| --- | ---: | ---: |",
    ]
    lines += [f"| {name} | {wall:.1f} | {cpu:.1f} |" for name, wall, cpu in rows]
    lines += [
        "",
        "The architecture plans 60 s of CPU for the leakage of six cells with one model load per cell deck.",
        "",
        "## Continuous integration",
        "",
        "The steps of `make test` as run here. The pip install of a fresh `.ci/run` is not part of this run.",
        "",
        "| step | wall s | CPU s |",
        "| --- | ---: | ---: |",
    ]
    lines += [f"| {name} | {wall:.1f} | {cpu:.1f} |" for name, wall, cpu in ci]
    lines.append(f"| sum | {sum(r[1] for r in ci):.1f} | {sum(r[2] for r in ci):.1f} |")
    (ROOT / "reports" / "bench.md").write_text("\n".join(lines) + "\n")
    print((ROOT / "reports" / "bench.md").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
