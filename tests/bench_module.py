import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(path, name):
    """A script of the project (benches/NAME.py, scripts/NAME.py) as a module, for its tests."""
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
