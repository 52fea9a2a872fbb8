# ----------------------------------------------------------------------------
# devices.py  channel lengths from tech/devices.toml
# ----------------------------------------------------------------------------
import pathlib
import tomllib

from tech import rules

DEVICES_FILE = pathlib.Path(__file__).with_name("devices.toml")
DEVICE_NAMES = ("nfet_01v8_lvt", "pfet_01v8")
MINIMUM_LENGTH_UM = {"nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15}


class DeviceFileError(ValueError):
    pass


def load_lengths(path=DEVICES_FILE):
    """Channel length of each device in nm, checked against the kit's minimum."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeviceFileError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DeviceFileError(f"{path}: not valid TOML ({error})") from None

    lengths = {}
    for name in DEVICE_NAMES:
        entry = table.get(name)
        if not isinstance(entry, dict) or "l_um" not in entry:
            raise DeviceFileError(f"{path}: no l_um for {name}")
        value = entry["l_um"]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise DeviceFileError(f"{path}: l_um of {name} is not a number")
        # Gates are centred on their pitch, so L takes steps of two grid units.
        length_nm = round(value * 1000)
        step = 2 * rules.GRID
        if abs(length_nm - value * 1000) > 1e-6 or length_nm % step:
            raise DeviceFileError(f"{path}: l_um of {name} is not a multiple of {step} nm")
        if value < MINIMUM_LENGTH_UM[name]:
            raise DeviceFileError(f"{path}: l_um of {name} is below {MINIMUM_LENGTH_UM[name]} um")
        lengths[name] = length_nm
    return lengths
