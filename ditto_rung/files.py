"""Files a command reads."""

from __future__ import annotations

import contextlib
import os
from collections.abc import Iterator
from pathlib import Path

__all__ = ["ClobberError", "recording", "note", "read_bytes", "noted", "resolved", "same_file", "unreadable",
           "refuse_overwrite", "refuse_folder", "project_root"]


class ClobberError(Exception):
    """An output or a run folder would overwrite or empty a file that the command reads."""


# Hold the files of the running command in the order read, or None outside a command
_noted: dict[Path, None] | None = None


@contextlib.contextmanager
def recording() -> Iterator[None]:
    """Note every input that the command opens until the block ends."""
    global _noted
    outer, _noted = _noted, {}
    try:
        yield
    finally:
        _noted = outer


def note(path: str | Path) -> None:
    """Note a file that the command reads, also one that a tool it starts reads."""
    if _noted is not None:
        _noted[Path(path)] = None


def read_bytes(path: str | Path) -> bytes:
    """The bytes of an input file, noted as read."""
    note(path)
    return Path(path).read_bytes()


def noted() -> list[Path]:
    """The inputs noted so far, each once."""
    return list(_noted or {})


def resolved(path: str | Path) -> Path:
    """The absolute path through every symbolic link, refusing a loop of links."""
    try:
        return Path(path).resolve()
    except RuntimeError:
        raise ClobberError(f"{path}: a loop of symbolic links") from None


def same_file(first: str | Path, second: str | Path) -> bool:
    """Whether two paths name one file, through symbolic and hard links too."""
    if resolved(first) == resolved(second):
        return True
    try:
        return os.path.samefile(first, second)
    except OSError:
        return False


def unreadable(path: str | Path, kind: str) -> str:
    """Why an input file that is not a readable file cannot be read, naming it."""
    path = Path(path)
    if path.is_symlink() and not path.exists():
        try:
            path.resolve(strict=True)
        except RuntimeError:
            return f"{path}: cannot read the {kind}: a loop of symbolic links"
        except OSError:
            pass
    if path.is_dir():
        return f"{path}: cannot read the {kind}: it is a folder, not a file"
    return f"{path}: cannot read the {kind}: no such file"


def read_layout(path: str | Path, error: type[Exception]):
    """Read a layout file with klayout.db as an input, raising error with a one-line message where it cannot."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise error(unreadable(path, "layout"))
    layout = db.Layout()
    note(path)
    try:
        layout.read(str(path))
    except RuntimeError as e:
        # Drop KLayout's repeat of the path and the call
        said = str(e).splitlines()[0] if str(e) else "unknown error"
        said = said.replace(f", in file: {path}", "").removesuffix(" in Layout.read")
        raise error(f"{path}: not a readable layout: {said}") from None
    return layout


def refuse_overwrite(output: str | Path) -> None:
    """Refuse an output that is a folder or any input noted so far."""
    for source in noted():
        if same_file(output, source):
            raise ClobberError(f"the output {output} would overwrite the input {source}")
    if str(output).endswith(("/", os.sep)) or Path(output).is_dir():
        raise ClobberError(f"the output {output} names a folder, not a file")


def project_root() -> Path | None:
    """The checkout that holds the package, where it runs from one."""
    root = Path(__file__).resolve().parent.parent
    return root if (root / "pyproject.toml").is_file() else None


def refuse_folder(folder: str | Path, what: str) -> None:
    """Refuse a folder that a step fills and empties in part when it holds an input or the project."""
    folder = resolved(folder)
    if folder.exists() and not folder.is_dir():
        raise ClobberError(f"the {what} {folder} is a file, not a folder")

    # Refuse an input, a folder above one, and the checkout or a folder above it
    for source in noted():
        source = resolved(source)
        if source == folder or folder in source.parents:
            raise ClobberError(f"the {what} {folder} holds the input {source}")
    root = project_root()
    if root is not None and (root == folder or folder in root.parents):
        raise ClobberError(f"the {what} {folder} holds the project {root}")
