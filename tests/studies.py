import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load_study(name, folder="study"):
    """A script of study/ (or block/) as a module, since the folder is no package."""
    spec = importlib.util.spec_from_file_location(name, ROOT / folder / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
