"""The SG13G2 kit under PDK_ROOT: model libraries, corners and the ngspice set-up."""

import math
import os
import re
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
LIMITS = Path("signoff/ramp12.limits.toml")

PROCESSES = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVES = {"typ": "typ", "wcs": "wcs", "bcs": "bcs"}
# The diode sections differ only in the Schottky diode, so the skewed corners take the typical one.
DIODES = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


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
            f".lib {models / 'cornerDIO.lib'} {DIODES[self.process]}",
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
    for name in ("cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib", "cornerDIO.lib"):
        if not (folder / name).is_file():
            raise KitError(f"kit {kit!r} has no {name} in {folder}")
    return folder


def model_parameter(file, opening, name, kit=KIT):
    """Value of name= on the one .subckt or .model line of the kit's models that opens with `opening`,
    or on its + continuations."""
    path = model_folder(kit) / file
    if not path.is_file():
        raise KitError(f"kit {kit!r} has no {file} in {path.parent}")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower().startswith(opening.lower())]
    if len(starts) != 1:
        raise KitError(f"{len(starts)} lines open with {opening!r} in {path}, not one")
    block = [lines[starts[0]]]
    for line in lines[starts[0] + 1:]:
        if not line.lstrip().startswith("+"):
            break
        block.append(line)
    match = re.search(rf"(?<![\w.]){name}\s*=\s*([-+0-9.eE]+)", " ".join(block))
    if not match:
        raise KitError(f"no {name} under {opening!r} in {path}")
    return float(match.group(1))


def cmim_density(cap="typ", kit=KIT):
    """Capacitance of cap_cmim per um2 (from cap_carea of the corner section) and per um of edge (the
    model's CJSW), in F."""
    if cap not in PASSIVES:
        raise KitError(f"unknown passive corner {cap!r} (known: {', '.join(PASSIVES)})")
    path = model_folder(kit) / "cornerCAP.lib"
    section = re.search(rf"^\.LIB cap_{PASSIVES[cap]}\s*$(.*?)^\.ENDL", path.read_text(),
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise KitError(f"no cap_{PASSIVES[cap]} section in {path}")
    found = re.findall(r"^\.param\s+cap_carea\s*=\s*([0-9.eE+*-]+)\s*$", section.group(1), re.MULTILINE)
    if len(found) != 1:
        raise KitError(f"cap_{PASSIVES[cap]} in {path} holds {len(found)} cap_carea lines, not one")
    try:
        area = math.prod(float(factor) for factor in found[0].split("*"))
    except ValueError:
        raise KitError(f"cap_carea = {found[0]} in {path} is not a product of numbers") from None
    edge = model_parameter("capacitors_mod.lib", ".model cmim_core", "CJSW", kit)
    return area, edge


def cap_factor(cap, kit=KIT):
    """cap_cmim per area at a passive corner against typical."""
    return cmim_density(cap, kit)[0] / cmim_density("typ", kit)[0]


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
