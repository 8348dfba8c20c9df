"""Output files."""

from __future__ import annotations

import contextlib
import os
import tempfile
from collections.abc import Iterator
from pathlib import Path

from .files import refuse_overwrite

__all__ = ["OutputError", "make_folders", "remove_folders", "staged", "write_atomic"]


class OutputError(Exception):
    """An output file could not be written."""


def make_folders(folder: str | Path) -> list[Path]:
    """Create a folder and its missing parents, and return the ones created, outermost first."""
    folder = Path(folder)

    # Find the missing folders
    missing = []
    for candidate in (folder, *folder.parents):
        if candidate.exists():
            break
        missing.append(candidate)

    # Create them from the outside in
    created: list[Path] = []
    try:
        for candidate in reversed(missing):
            # Leave a folder that another process made meanwhile to that process
            try:
                candidate.mkdir()
            except FileExistsError:
                continue
            created.append(candidate)
    except OSError:
        remove_folders(created)
        raise
    return created


def remove_folders(created: list[Path]) -> None:
    """Remove the folders that make_folders created, innermost first, where they are still empty."""
    for folder in reversed(created):
        with contextlib.suppress(OSError):
            folder.rmdir()


@contextlib.contextmanager
def staged(path: str | Path, suffix: str = ".tmp") -> Iterator[str]:
    """Yield a temporary file beside path, and rename it over path when the block succeeds.

    An output that is a file the command has read is refused first. On any failure the
    temporary file and the folders made for it are removed.
    """
    path = Path(path)
    refuse_overwrite(path)
    created: list[Path] = []
    temporary = None
    try:
        # Open a temporary file beside the output
        created = make_folders(path.parent)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=suffix)
        os.close(handle)

        yield temporary

        # Set the usual mode, since mkstemp makes the file private
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(temporary, 0o666 & ~umask)

        # Rename over the output
        os.replace(temporary, path)
    except BaseException as e:
        # Remove the temporary file and the new folders on any failure
        if temporary is not None:
            with contextlib.suppress(OSError):
                os.unlink(temporary)
        remove_folders(created)
        if isinstance(e, OSError):
            raise OutputError(f"cannot write {path}: {e.strerror or e}") from None
        raise


def write_atomic(path: str | Path, text: str) -> None:
    """Write text to path through a temporary file and a rename."""
    with staged(path) as temporary:
        with open(temporary, "w", encoding="utf-8", newline="\n") as f:
            f.write(text)
