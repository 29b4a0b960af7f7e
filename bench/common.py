"""Parts shared by the command benches."""

import subprocess


class BenchError(Exception):
    """A bench that cannot give a figure."""


def compile_run(command, folder, log):
    """Run one tool in a folder, keep its output in a log there, and fail on a non-zero exit."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed in {folder}: {(done.stderr or done.stdout).strip()[:300]}")
    return done.stdout
