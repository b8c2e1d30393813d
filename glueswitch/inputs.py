import hashlib
from importlib import metadata
from pathlib import Path

from glueswitch.cdl import NetlistError

PACKAGE = Path(__file__).resolve().parent
TECH = PACKAGE.parent / "tech"
BUILT = {"_routing.so"}                         # made from routing.cpp, which is hashed instead
WRITER_PACKAGES = ("gdsfactory", "ihp-gdsfactory")


def synthesiser_files(package=PACKAGE, tech=TECH):
    """Every file of the synthesiser's sources and of tech/, the rule table among them, by path."""
    found = []
    for folder in (package, tech):
        for path in sorted(folder.rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts and path.name not in BUILT:
                found.append((f"{folder.name}/{path.relative_to(folder).as_posix()}", path))
    return found


def writer_versions():
    versions = []
    for name in WRITER_PACKAGES:
        try:
            versions.append(f"{name} {metadata.version(name)}")
        except metadata.PackageNotFoundError:
            versions.append(f"{name} absent")
    return versions


def cell_inputs(cell, cells, sources, rules=None, versions=()):
    """The digest of all that a drawn cell depends on: its CDL and description, the synthesiser's
    sources, a rule table given apart from them, and the GDS writer's package versions."""
    digest = hashlib.sha256(f"cell {cell}\n".encode())
    named = [(f"cells/{cell}.cdl", Path(cells) / f"{cell}.cdl"),
             (f"cells/{cell}.yaml", Path(cells) / f"{cell}.yaml"), *sources]
    if rules is not None:
        named.append(("rules", Path(rules)))
    for name, path in named:
        try:
            content = path.read_bytes()
        except OSError as error:
            raise NetlistError(f"{cell}: cannot read {path} ({error.strerror})") from None
        digest.update(f"{name} {len(content)}\n".encode())
        digest.update(content)
    for version in versions:
        digest.update(f"{version}\n".encode())
    return digest.hexdigest()


def stamp_path(cell, gds_dir):
    return Path(gds_dir) / f"{cell}.inputs"


def is_current(cell, inputs, gds_dir, lef_dir):
    """True where the cell's GDS and LEF exist and were drawn from these inputs."""
    views = (Path(gds_dir) / f"{cell}.gds", Path(lef_dir) / f"{cell}.lef")
    try:
        stamp = stamp_path(cell, gds_dir).read_text()
    except OSError:
        return False
    return all(view.is_file() for view in views) and stamp == f"{inputs}\n"
