"""The kit and the OpenROAD flow, found through PDK_ROOT and FLOW_HOME."""

import os
from pathlib import Path


class KitError(RuntimeError):
    pass


def _folder(variable, inside, what):
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"{variable} is not set; it must name the folder that holds {what}")
    folder = Path(value)
    if not (folder / inside).exists():
        raise KitError(f"{variable}={value} does not hold {what} ({inside} is missing)")
    return folder


def pdk_root():
    return _folder("PDK_ROOT", "asap7", "the asap7 kit")


def flow_home():
    return _folder("FLOW_HOME", "Makefile", "the OpenROAD flow scripts")


def osdi():
    """The compiled BSIM-CMG model that ngspice loads for the kit's FinFETs."""
    path = pdk_root() / "asap7/models/osdi/bsimcmg.osdi"
    if not path.is_file():
        raise KitError(f"the kit has no compiled BSIM-CMG model at {path}")
    return path
