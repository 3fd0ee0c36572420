"""Reading input files, and writing outputs so that a failed run leaves the old file, or none, in place."""

import contextlib
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import yaml

from .errors import InputError


@contextlib.contextmanager
def replacing(out):
    """A temporary path beside out, which takes out's place only if the block ends without an error."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{out.stem}.", suffix=out.suffix, dir=out.parent)
    os.close(handle)
    try:
        yield Path(temporary)
        # mkstemp makes the file private; the output keeps the mode of the file it replaces.
        if out.exists():
            shutil.copymode(out, temporary)
        else:
            os.chmod(temporary, 0o644)
        os.replace(temporary, out)
    finally:
        Path(temporary).unlink(missing_ok=True)


def read_text(path, what):
    """The text of an input file; a missing file, a folder or bytes that are not UTF-8 are an InputError."""
    path = Path(path)
    if path.is_dir():
        raise InputError(path, 0, f"is a directory, not a {what}")
    if not path.is_file():
        raise InputError(path, 0, f"no such {what}")
    data = path.read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise InputError(path, data[:error.start].count(b"\n") + 1, "not UTF-8 text") from None


def commit():
    """The commit the working tree is at, marked where files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              cwd=Path(__file__).parent, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, cwd=Path(__file__).parent, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def compose(path, what):
    """The YAML node tree of an input file, which keeps the line of every key; bad YAML is an InputError."""
    try:
        return yaml.compose(read_text(path, what))
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        raise InputError(path, mark.line + 1 if mark else 0, f"not YAML: {getattr(error, 'problem', error)}") from None
