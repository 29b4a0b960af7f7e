"""Parts shared by the command benches."""

import resource
import subprocess
import time

# a number as the tools print it
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

VERILATOR = ["verilator", "--binary", "--timing"]
# Verilator's own make flags compile the model's code at -Os and code run once at -O0. The model integrates the CTLE
# at every ps, so the long runs compile both at -O2, about 10 % faster for twice the build.
OPTIMISED = ["-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"]


class BenchError(Exception):
    """A bench that cannot give a figure."""


def compile_run(command, folder, log):
    """Run one tool in a folder, keep its output in a log there, and fail on a non-zero exit."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed in {folder}: {(done.stderr or done.stdout).strip()[:300]}")
    return done.stdout


def children_cpu():
    """CPU seconds, user and system, of every finished child process so far."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def cpu_seconds():
    """This process's CPU seconds and its finished children's."""
    return time.process_time() + children_cpu()
