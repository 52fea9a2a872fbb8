# ----------------------------------------------------------------------------
# settings.py  settings files that every stage reads
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "signoff" / "seam.toml"
LIMITS   = ROOT / "signoff" / "seam.limits.toml"
SETTINGS = ROOT / "tech" / "characterisation.toml"


class SettingsError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SettingsError(f"{path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SettingsError(f"{path}: {error}") from None


def corners(limits):
    """Corner name to process, vdd and temperature, from the limits file."""
    table = {}
    for corner in limits.get("corner", []):
        try:
            table[corner["name"]] = {"process": corner["process"],
                                     "vdd":     float(corner["vdd"]),
                                     "temp":    float(corner["temp"])}
        except (KeyError, TypeError, ValueError) as error:
            raise SettingsError(f"corner {corner} lacks or garbles {error}") from None
    if not table:
        raise SettingsError("the limits file names no corner")
    return table


def spice_options(config):
    """The [spice] options of the sign-off configuration, which every run shares."""
    options = config.get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise SettingsError("signoff/seam.toml has no [spice] options")
    return options.strip()

