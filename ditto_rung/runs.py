"""Run folders."""

from __future__ import annotations

import shutil
from pathlib import Path

from .files import ClobberError, refuse_folder

__all__ = ["STAMP", "prepare"]

# Mark a folder that a step made, so that a later run may empty it
STAMP = ".ditto-rung-run"


def prepare(parent: str | Path, name: str, command: str) -> Path:
    """An empty run folder of its own under parent, emptying only one that an earlier run made."""
    folder = Path(parent) / name
    refuse_folder(folder, "run folder")

    # Empty a folder of an earlier run, and refuse one that holds anything else
    if folder.is_dir():
        entries = sorted(path.name for path in folder.iterdir())
        if STAMP in entries:
            shutil.rmtree(folder)
        elif entries:
            raise ClobberError(f"the run folder {folder} holds {entries[0]}, which no run of ditto-rung "
                               f"wrote; remove it or name another run folder")

    # Make it and mark it
    folder.mkdir(parents=True, exist_ok=True)
    (folder / STAMP).write_text(f"ditto-rung {command}\n")
    return folder
