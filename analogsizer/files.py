"""Writing outputs so that a failed run leaves the old file, or none, in place."""

import contextlib
import os
import shutil
import tempfile
from pathlib import Path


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
