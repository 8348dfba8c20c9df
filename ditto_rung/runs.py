"""Run folders."""

from __future__ import annotations

import shutil
from collections.abc import Iterable
from pathlib import Path

from .files import ClobberError, refuse_folder

__all__ = ["STAMP", "prepare", "prepare_all"]

# Mark a folder that a step made, so that a later run may empty it
STAMP = ".ditto-rung-run"


def _check(folder: Path) -> bool:
    """Refuse a run folder that a step may not use, and say whether an earlier run made it."""
    if folder.is_symlink():
        raise ClobberError(f"the run folder {folder} is a symbolic link; name a folder of its own")
    refuse_folder(folder, "run folder")
    if not folder.is_dir():
        return False
    entries = sorted(path.name for path in folder.iterdir())
    if STAMP in entries:
        return True
    if entries:
        raise ClobberError(f"the run folder {folder} holds {entries[0]}, which no run of ditto-rung "
                           f"wrote; remove it or name another run folder")
    return False


def _make(folder: Path, earlier: bool, command: str) -> Path:
    """Empty a folder of an earlier run, then make it and mark it."""
    if earlier:
        shutil.rmtree(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / STAMP).write_text(f"ditto-rung {command}\n")
    return folder


def prepare(parent: str | Path, name: str, command: str) -> Path:
    """An empty run folder of its own under parent, emptying only one that an earlier run made."""
    folder = Path(parent) / name
    return _make(folder, _check(folder), command)


def prepare_all(parent: str | Path, names: Iterable[str], command: str) -> dict[str, Path]:
    """Run folders under parent for every name, all checked before any is made or emptied."""
    folders = {name: Path(parent) / name for name in names}
    earlier = {name: _check(folder) for name, folder in folders.items()}
    return {name: _make(folder, earlier[name], command) for name, folder in folders.items()}
