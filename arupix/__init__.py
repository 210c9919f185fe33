from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def project_path(path):
    """A path inside the project relative to its root, as the generated files name it."""
    path = Path(path)
    if path.is_absolute() and path.is_relative_to(ROOT):
        path = path.relative_to(ROOT)
    return path.as_posix()
