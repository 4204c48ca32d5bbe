"""The SG13G2 kit under PDK_ROOT: model libraries, corners and the ngspice set-up."""

import os
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path("signoff/ramp12.limits.toml")

PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVES = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"

    def libraries(self, kit=KIT):
        models = model_folder(kit)
        return [
            f".lib {models / 'cornerMOSlv.lib'} {PROCESSES[self.process]}",
            f".lib {models / 'cornerCAP.lib'} cap_{PASSIVES[self.cap]}",
            f".lib {models / 'cornerRES.lib'} res_{PASSIVES[self.res]}",
        ]

    def header(self, kit=KIT):
        """Model libraries and temperature of this corner, as deck lines."""
        return self.libraries(kit) + [f".temp {self.temp:g}"]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_folder(kit=KIT):
    folder = pdk_root() / kit
    if not folder.is_dir():
        raise KitError(f"kit {kit!r} not found under PDK_ROOT ({pdk_root()})")
    return folder


def model_folder(kit=KIT):
    folder = kit_folder(kit) / "libs.tech" / "ngspice" / "models"
    for name in ("cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib"):
        if not (folder / name).is_file():
            raise KitError(f"kit {kit!r} has no {name} in {folder}")
    return folder


def spiceinit(kit=KIT):
    path = kit_folder(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"kit {kit!r} has no ngspice .spiceinit at {path}")
    return path


def prepare_folder(folder, kit=KIT):
    """Make a run folder holding the kit's .spiceinit, which ngspice reads from its working folder."""
    source = spiceinit(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, folder / ".spiceinit")
    return folder


def environment(kit=KIT):
    """Variables that every ngspice run needs: the kit's .spiceinit reads PDK, and one thread per run."""
    kit_folder(kit)
    return {"PDK_ROOT": str(pdk_root()), "PDK": kit, "OMP_NUM_THREADS": "1"}


def corners(limits=LIMITS):
    """The corners of a locked specification, in its order."""
    limits = Path(limits)
    try:
        data = tomllib.loads(limits.read_text())
    except FileNotFoundError:
        raise KitError(f"no specification at {limits}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{limits} is not valid TOML: {error}") from None
    if data.get("kit") not in (None, KIT):
        raise KitError(f"{limits} names kit {data.get('kit')!r}, not {KIT!r}")
    entries = data.get("corner")
    if not entries:
        raise KitError(f"{limits} has no [[corner]] entries")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise KitError(f"{limits}: corner must be a list of [[corner]] tables")

    found = []
    for entry in entries:
        name = entry.get("name", "?")
        for key in ("name", "process", "temp", "vdd"):
            if key not in entry:
                raise KitError(f"corner {name} in {limits} has no {key}")
        if entry["process"] not in PROCESSES:
            raise KitError(f"corner {name} in {limits}: unknown process {entry['process']!r}")
        for key in ("res", "cap"):
            if entry.get(key, "typ") not in PASSIVES:
                raise KitError(f"corner {name} in {limits}: unknown {key} corner {entry[key]!r}")
        for key in ("temp", "vdd"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise KitError(f"corner {name} in {limits}: {key} = {entry[key]!r} is not a number")
        if any(each.name == name for each in found):
            raise KitError(f"corner {name} appears twice in {limits}")
        found.append(Corner(name=entry["name"], process=entry["process"], temp=float(entry["temp"]),
                            vdd=float(entry["vdd"]), res=entry.get("res", "typ"), cap=entry.get("cap", "typ")))
    return found


def corner(name, limits=LIMITS):
    for each in corners(limits):
        if each.name == name:
            return each
    known = ", ".join(each.name for each in corners(limits))
    raise KitError(f"unknown corner {name!r} (the specification has {known})")
