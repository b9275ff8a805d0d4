# File writing

import os
import tempfile
from pathlib import Path


def write_text_atomic(path, text):
    """Write TEXT to PATH through a temporary file, so PATH is never half-written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        readable(temporary)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def readable(path):
    """Give a temporary file the mode that open() would have given it, because mkstemp makes it 0600."""
    mask = os.umask(0)
    os.umask(mask)
    os.chmod(path, 0o666 & ~mask)
