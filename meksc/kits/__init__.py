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


def as_kit(kit, error=UnknownKit):
    """Adapter of a kit given by name or adapter. An unknown name raises
    `error`, so that each check fails in its own terms."""
    if not isinstance(kit, str):
        return kit
    try:
        return get_kit(kit)
    except UnknownKit as found:
        raise error(str(found)) from None
