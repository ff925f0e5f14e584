"""Logic bench: the Verilator self-checking bench and the Icarus reset test of the search logic."""

import re
import subprocess
import sys


def run(target, figure):
    result = subprocess.run(["make", "--no-print-directory", target], capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"logic: make {target} failed")
    found = re.findall(rf"^{figure} = (\d+)\s*$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        sys.stderr.write(result.stdout)
        raise SystemExit(f"logic: make {target} printed no single '{figure} = N' line")
    return int(found[0])


print(f"failures = {run('logic-bench', 'failures')}")
print(f"unknown_outputs = {run('logic-reset', 'unknown_outputs')}")
