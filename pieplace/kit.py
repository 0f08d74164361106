import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

from .errors import PlacedError

# the kit's KLayout layer properties name every GDS layer as LAYER.PURPOSE
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"

# SG13G2 Open Source Layout Rules in um, each with its section and name
GRID = 0.005        # 3.1 layout grid

# NWell
NW_E1 = 0.62        # 5.1 NW.e1 NWell enclosure of N+Activ tie inside ThickGateOx

# Activ
ACT_B = 0.21        # 5.5 Act.b Activ space
ACT_C = 0.23        # 5.5 Act.c Activ extension over the gate

# ThickGateOx
TGO_A = 0.27        # 5.7 TGO.a ThickGateOx extension over Activ
TGO_F = 0.86        # 5.7 TGO.f ThickGateOx width

# GatPoly
GAT_A3 = 0.45       # 5.8 Gat.a3 3.3 V NFET length
GAT_A4 = 0.40       # 5.8 Gat.a4 3.3 V PFET length
GAT_B = 0.18        # 5.8 Gat.b GatPoly space
GAT_C = 0.18        # 5.8 Gat.c GatPoly end cap over Activ
GAT_D = 0.07        # 5.8 Gat.d GatPoly space to Activ

# pSD
PSD_C = 0.18        # 5.10 pSD.c pSD enclosure of P+Activ in NWell
PSD_C1 = 0.03       # 5.10 pSD.c1 pSD enclosure of P+Activ in PWell
PSD_D = 0.18        # 5.10 pSD.d pSD space to N+Activ in PWell
PSD_D1 = 0.03       # 5.10 pSD.d1 pSD space to N+Activ in NWell
PSD_I1 = 0.40       # 5.10 pSD.i1 pSD enclosure of a thick-oxide PFET gate
PSD_J1 = 0.40       # 5.10 pSD.j1 pSD space to a thick-oxide NFET gate

# Cont
CNT_A = 0.16        # 5.14 Cnt.a Cont size
CNT_B = 0.18        # 5.14 Cnt.b Cont space
CNT_C = 0.07        # 5.14 Cnt.c Activ enclosure of Cont
CNT_D = 0.07        # 5.14 Cnt.d GatPoly enclosure of Cont
CNT_E = 0.14        # 5.14 Cnt.e Cont on GatPoly space to Activ
CNT_F = 0.11        # 5.14 Cnt.f Cont on Activ space to GatPoly

# Metal1
M1_C1 = 0.05        # 5.16 M1.c1 Metal1 end cap over Cont
M1_D = 0.09         # 5.16 M1.d Metal1 area, um2
M1_E = 0.22         # 5.16 M1.e Metal1 space next to a line wider than 0.3

# Metal2 to Metal5
MN_C = 0.005        # 5.17 Mn.c Metaln enclosure of the via below
MN_C1 = 0.05        # 5.17 Mn.c1 Metaln end cap over the via below
MN_E = 0.24         # 5.17 Mn.e Metaln space next to a line wider than 0.39

# Via1
V1_A = 0.19         # 5.19 V1.a Via1 size
V1_C = 0.01         # 5.19 V1.c Metal1 enclosure of Via1
V1_C1 = 0.05        # 5.19 V1.c1 Metal1 end cap over Via1

# Via2 to Via4
VN_A = 0.19         # 5.20 Vn.a Vian size
VN_B = 0.22         # 5.20 Vn.b Vian space
VN_C = 0.005        # 5.20 Vn.c Metaln enclosure of Vian

# latch-up
LU_A = 20.0         # 7.2 LU.a P+Activ in NWell to an NWell tie
LU_B = 20.0         # 7.2 LU.b N+Activ in PWell to a substrate tie

# extraction: sidehalo of the kit's Magic extract style, in um, within which a neighbour shields a wire's fringe
SIDE_HALO = 8.0

# narrowest hv diffusion: one contact across it, and TGO.a on both sides must still reach TGO.f
HV_ACTIVE = round(max(CNT_A + 2 * CNT_C, TGO_F - 2 * TGO_A), 6)


def nm(value):
    """A length in um as whole nanometres, which must fall on the layout grid."""
    whole = round(value * 1000)
    if abs(whole - value * 1000) > 1e-6 or whole % round(GRID * 1000):
        raise ValueError(f"{value} um is off the {GRID} um grid")
    return whole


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
