import importlib.util
from pathlib import Path

STUDY = Path(__file__).resolve().parents[1] / "study"


def load_study(name):
    """A script of study/ as a module, since the folder is no package."""
    spec = importlib.util.spec_from_file_location(name, STUDY / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
