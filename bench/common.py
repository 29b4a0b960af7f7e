"""Parts shared by the command benches."""

import subprocess


class BenchError(Exception):
    """A bench that cannot give a figure."""


def compile_run(command, folder, log, timeout=None):
    """Run one tool in a folder, keep its output in a log there, and fail on a non-zero exit or a time-out."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        (folder / log).write_text(f"{expired.stdout or ''}{expired.stderr or ''}\ntimed out after {timeout} s\n")
        raise BenchError(f"{command[0]} timed out in {folder}") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed in {folder}: {(done.stderr or done.stdout).strip()[:300]}")
    return done.stdout
