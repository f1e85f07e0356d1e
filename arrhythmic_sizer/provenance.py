"""The tree's commit and the sign-off run that a report or table is written from."""

import datetime
import json
import subprocess
from pathlib import Path


class ReportError(RuntimeError):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: unreadable: {error}") from None


def revision(root="."):
    """The tree's commit, marked when tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=root, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ReportError("the commit can't be read from git") from None
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def run_label(signoff_dir, root="."):
    report = read_json(Path(signoff_dir) / "report.json")
    stamp = datetime.datetime.fromtimestamp((Path(signoff_dir) / "report.json").stat().st_mtime,
                                            datetime.timezone.utc)
    return (f"`signoff run signoff/{report['name']}.toml` (signoff {report['version']}) of "
            f"{stamp:%Y-%m-%d %H:%M} UTC at {revision(root)}")
