import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

from .errors import PlacedError

# the kit's KLayout layer properties name every GDS layer as LAYER.PURPOSE
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"


class KitError(PlacedError):
    """A kit or kit file that can't be used, with the file and the reason."""


def kit_root(kit):
    root = os.environ.get("PDK_ROOT")
    return Path(root, kit) if root else None


def layer_map(kit="ihp-sg13g2"):
    """GDS layer and datatype of each named layer, such as 'Activ.drawing': (1, 0)."""
    root = kit_root(kit)
    if root is None:
        raise KitError(LAYER_FILE, "PDK_ROOT is not set, so the kit's layer map can't be found")
    return _read_layers(root / LAYER_FILE)


@lru_cache(maxsize=None)
def _read_layers(path):
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise KitError(path, f"can't be read ({error.strerror})") from None
    except ElementTree.ParseError as error:
        raise KitError(path, f"is not valid XML ({error})") from None
    layers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source:
            continue
        number, slash, datatype = source.strip().partition("@")[0].partition("/")
        if slash and number.isdigit() and datatype.isdigit():
            layers[name.strip()] = (int(number), int(datatype))
    if not layers:
        raise KitError(path, "names no layer")
    return layers


def layer(name, kit="ihp-sg13g2"):
    found = layer_map(kit)
    if name not in found:
        raise KitError(kit_root(kit) / LAYER_FILE, f"has no layer {name}")
    return found[name]
