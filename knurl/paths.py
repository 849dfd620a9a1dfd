"""Where things are: the checkout (labs, reports, tests' planted cases) and, for the command,
the folder it runs in (the student's lab folders and build/)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent      # the checkout: labs/, reports/, spec/, tests/


def build_root() -> Path:
    return Path.cwd() / "build"


def student_dir(name: str) -> Path:
    return Path.cwd() / name
