#!/usr/bin/env python3
"""Smira logic reset test in Icarus"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "reset_tb.sv", ROOT / "logic" / "smira_cosim.v",
           ROOT / "logic" / "smira_logic.sv"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)

    # Check the simulator
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is missing", file=sys.stderr)
            return 1

    # Compile
    print("compiling the logic and its reset testbench in Icarus", flush=True)
    program = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(s) for s in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not program.is_file():
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        print("error: iverilog failed", file=sys.stderr)
        return 1

    # Run
    print("running the reset test", flush=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    output = result.stdout
    print(output, end="")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"reset: {usage.ru_utime + usage.ru_stime:.1f} s of CPU")
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.M)
    if result.returncode != 0 or len(found) != 1:
        print(result.stderr, file=sys.stderr)
        print("error: the reset test did not finish", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
