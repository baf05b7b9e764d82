# Project files

from pathlib import Path


class ProjectError(Exception):
    pass


def find(relative, error_class=ProjectError):
    """Absolute path of a project file or folder below the project root, which is the current
    folder. The installed package holds no project files, so they are never looked up beside it."""
    root = Path.cwd()
    path = root / relative
    if not path.exists():
        raise error_class(f"{root}: no {Path(relative).as_posix()} here; run worstarc from the project root")
    return path
