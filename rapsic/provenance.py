"""The revision that made a figure or a plot"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def revision(root=ROOT):
    """The project's revision, marked where the worktree holds changes; fails where git cannot name it."""
    result = subprocess.run(["git", "describe", "--always", "--dirty=+changes", "--abbrev=7"], cwd=root,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SystemExit(f"git could not name the revision: {result.stderr.strip()}")
    return result.stdout.strip()
