#!/usr/bin/env python3
"""Name a sign-off run by the commit of this tree, if the run read this tree's files"""

import hashlib
import json
import subprocess
import sys
from pathlib import Path


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: run_name.py RUN_FOLDER")
    run = Path(sys.argv[1])
    try:
        inputs = json.loads((run / "report.json").read_text())["inputs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"run_name: error: no inputs in {run / 'report.json'}: {error}")
    if not isinstance(inputs, dict) or not inputs:
        sys.exit(f"run_name: error: no inputs in {run / 'report.json'}")

    # Compare every input that the run read with this tree's file
    for path, digest in sorted(inputs.items()):
        try:
            now = hashlib.sha256(Path(path).read_bytes()).hexdigest()
        except OSError:
            sys.exit(f"run_name: error: the run read {path}, which this tree lacks")
        if now != digest:
            sys.exit(f"run_name: error: {path} changed since the run")

    # Name the commit, which must hold every input as the run read it
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *inputs], capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"run_name: error: can't read the tree's commit: {error}")
    if changed:
        sys.exit(f"run_name: error: inputs of the run differ from commit {commit}: {changed.splitlines()[0]}")
    print(f"the sign-off run of {commit}")


if __name__ == "__main__":
    main()
