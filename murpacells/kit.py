# ==========================================================================
# kit.py   process kit paths, layers and generator rules
# ==========================================================================

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    pass


def root(name=KIT):
    if name != KIT:
        raise KitError(f"kit {name!r} is not served; murpacells draws for {KIT} only")
    base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / name
    if not base.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT ({base})")
    return base


def klayout_path(name=KIT):
    return root(name) / "libs.tech" / "klayout"


def models_path(name=KIT):
    return root(name) / "libs.tech" / "ngspice" / "models"


def xschemrc(name=KIT):
    return root(name) / "libs.tech" / "xschem" / "xschemrc"
