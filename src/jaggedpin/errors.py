"""The one base error.  Every stage raises its own subclass, with a message naming the cell, arc,
point or file; the CLI catches this base and exits 2 with the message."""
from __future__ import annotations


class JaggedpinError(Exception):
    """Base of every error jaggedpin raises on bad input or a failed run."""


def error_text(e: BaseException) -> str:
    """A failure's text as a record keeps it (<cell>.error.json, <cell>.verify.error.json): our own
    error's message as it is, any other exception's (a bug) with its type in front."""
    return f"{'' if isinstance(e, JaggedpinError) else type(e).__name__ + ': '}{e}"


class MissingInput(JaggedpinError):
    """A stage's input file does not exist yet: the message names the file and the command that
    makes it (paths.require), one line, so a user runs that and not a debugger."""
