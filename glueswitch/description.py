from pathlib import Path

import yaml

from glueswitch.cdl import NetlistError

DIRECTIONS = ("input", "output", "inout", "power", "ground")


def read_description(path):
    """A cell description with a port list whose every entry has a name and a known direction."""
    try:
        description = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise NetlistError(f"{path}: cannot read the cell description ({error})") from None
    if not isinstance(description, dict) or not isinstance(description.get("ports"), list):
        raise NetlistError(f"{path}: the cell description has no port list")
    for index, port in enumerate(description["ports"]):
        if not isinstance(port, dict) or not isinstance(port.get("name"), str):
            raise NetlistError(f"{path}: port entry {index + 1} needs a name and a direction")
        if port.get("direction") not in DIRECTIONS:
            raise NetlistError(f"{path}: port {port['name']} has direction {port.get('direction')!r}, "
                               f"not one of {', '.join(DIRECTIONS)}")
    return description
