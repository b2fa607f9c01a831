import os
from pathlib import Path


def temporary_name(path):
    path = Path(path)
    return path.with_name(f".{path.name}.{os.getpid()}.part")


def write_text(path, text):
    """The file written whole: the text goes to a name of its own beside it, which is renamed when complete,
    so an interrupted run leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    part = temporary_name(path)
    try:
        part.write_text(text)
        os.replace(part, path)
    except BaseException:
        part.unlink(missing_ok=True)
        raise
    return path
