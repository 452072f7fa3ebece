"""The sequencer's self-checking bench and reset test in Icarus, and their three figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "sequencer_tb.sv", ROOT / "rtl" / "sequencer.sv"]
FIGURES = ("failures", "compared", "unknown_outputs")
LINE = re.compile(r"^(failures|compared|unknown_outputs) = (\d+)$")


class BenchError(RuntimeError):
    pass


def figures(text):
    """The bench's three counts; each must be printed once, and the bench must have finished."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("no " + ", ".join(missing))
    if "$finish called" not in text:
        raise BenchError("the bench did not finish")
    return found


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "sequencer_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(s) for s in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed: " + build.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    (folder / "sequencer_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode}")
    return figures(result.stdout)


def main():
    try:
        found = run(os.environ.get("SIGNOFF_DIR", "build/logic_sim"))
    except (BenchError, OSError) as error:
        print(f"logic_sim: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
