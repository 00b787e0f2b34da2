# ------------------------------------------------------------------------------
# stamp.py
# The commit that a record was made on
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit():
    """Short hash of HEAD, and whether the tree held uncommitted changes."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if git("status", "--porcelain") else "")
