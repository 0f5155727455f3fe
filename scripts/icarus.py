"""Icarus compile and run for the logic benches"""

import subprocess


def run(sources, binary, plusargs, time_limit, error):
    """Compile the sources into binary, run it with the plusargs and return its output; failures raise error."""
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True, timeout=time_limit)
    if compiled.returncode != 0:
        raise error(f"iverilog failed: {compiled.stderr.strip()[-400:]}")
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=time_limit)
    if done.returncode != 0:
        raise error(f"vvp failed ({done.returncode}): {done.stderr.strip()[-400:]}")
    return done.stdout
