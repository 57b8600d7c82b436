"""The commit that a record is made at, for its first line."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def revision():
    """HEAD's short hash, with + when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.strip()
    return head + ("+" if dirty else "")
