"""Commit that a generated record names."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def checkout(paths=()):
    """Short hash of HEAD (None outside a git checkout), and whether the given paths (all if none) differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return None, False
    changed = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
    return head.stdout.strip(), bool(changed)
