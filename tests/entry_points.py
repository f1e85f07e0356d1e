import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def run(module, *args, folder=None):
    """python3 -m arrhythmic_sizer.MODULE from the project's root, with SIGNOFF_DIR set to folder."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"arrhythmic_sizer.{module}", *args], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def parse(stdout):
    return {name: float(number) for name, number in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}
