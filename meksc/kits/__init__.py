# ------------------------------------------------------------------------------
# meksc.kits
# Kit adapters by name.
# ------------------------------------------------------------------------------

import importlib


KITS = ("sky130", "sg13g2")


class UnknownKit(ValueError):
    pass


def get_kit(name, path=None):
    """Return the adapter of kit `name`. `path` picks its device path, if the kit has several."""
    if name not in KITS:
        raise UnknownKit(f"unknown kit {name!r}, the kits are: {', '.join(KITS)}")

    module = importlib.import_module(f"{__name__}.{name}")
    if path is None:
        return module.KIT
    return module.Kit(path=path)
