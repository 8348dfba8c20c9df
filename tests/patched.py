"""Package copies with a deliberate test bug."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "ditto_rung"
PATCHES = Path(__file__).resolve().parent / "cases" / "patches"


def patched_package(folder, patch):
    """Copy the package into folder and apply one patch of tests/cases/patches to the copy."""
    folder = Path(folder)
    shutil.copytree(PACKAGE, folder / "ditto_rung", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["git", "apply", str(PATCHES / patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"{patch} does not apply: {result.stderr}"
    print(f"patched: applied {patch} to a copy of the package in {folder}")
    return folder


def run(root, arguments, cwd):
    """Run the command line of the package copy under root, and check that the copy answered."""
    environment = dict(os.environ, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1")
    code = "import sys, ditto_rung, ditto_rung.cli as cli; print(ditto_rung.__file__, file=sys.stderr); sys.exit(cli.main(sys.argv[1:]))"
    result = subprocess.run([sys.executable, "-c", code, *arguments], cwd=cwd, env=environment,
                            capture_output=True, text=True, timeout=600)
    answered = result.stderr.splitlines()[0] if result.stderr else ""
    assert answered == str(Path(root) / "ditto_rung" / "__init__.py"), f"the copy did not answer: {answered}"
    return result
