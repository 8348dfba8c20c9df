"""Command message helpers."""


def one_line(capsys):
    """The one line on stderr, with no traceback."""
    error = capsys.readouterr().err
    assert "Traceback" not in error
    lines = error.splitlines()
    assert len(lines) == 1, f"expected one line on stderr, got {error!r}"
    return lines[0]
