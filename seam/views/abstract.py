# ----------------------------------------------------------------------------
# abstract.py  macros, sizes and pin shapes from LEF
# ----------------------------------------------------------------------------
import pathlib
import re

from tech import rules

# Statements that carry nothing the project reads.
SKIPPED = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "CLASS", "FOREIGN",
           "ORIGIN", "SYMMETRY", "SITE", "SHAPE", "ANTENNAGATEAREA", "ANTENNADIFFAREA",
           "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALCUTAREA", "PROPERTY"}
NUMBER = r"-?\d+(?:\.\d+)?"


class AbstractError(ValueError):
    pass


def read_macros(path):
    """Every macro of a LEF file: its size and its pins' rectangles in um."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise AbstractError(f"{path}: cannot be read ({error.strerror})") from None

    macros, macro, pin, pin_name, layer, in_obs = {}, None, None, None, None, False
    for number, raw in enumerate(lines, 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        keyword = words[0]
        where = f"{path}:{number}"

        if keyword == "MACRO":
            macro = {"size": None, "pins": {}}
            macros[words[1]] = macro
        elif keyword == "END" and len(words) == 1:
            layer = None
        elif keyword == "END":
            if macro is not None and pin is not None and words[1] == pin_name:
                pin = None
            elif words[1] == "LIBRARY" or words[1] in macros:
                macro, in_obs = None, False
            else:
                raise AbstractError(f"{where}: END {words[1]} closes nothing open")
        elif macro is None:
            if keyword not in SKIPPED:
                raise AbstractError(f"{where}: {keyword} outside a macro")
        elif keyword == "SIZE":
            match = re.fullmatch(rf"SIZE ({NUMBER}) BY ({NUMBER}) ;", line)
            if not match:
                raise AbstractError(f"{where}: garbled SIZE")
            macro["size"] = (float(match[1]), float(match[2]))
        elif keyword == "PIN":
            pin_name = words[1]
            pin = {"direction": None, "use": None, "rects": []}
            macro["pins"][pin_name] = pin
        elif keyword == "OBS":
            in_obs = True
        elif keyword in ("DIRECTION", "USE") and pin is not None:
            pin[keyword.lower()] = words[1]
        elif keyword == "PORT":
            continue
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            match = re.fullmatch(rf"RECT ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ;", line)
            if not match or layer is None:
                raise AbstractError(f"{where}: garbled RECT")
            if pin is not None and not in_obs:
                pin["rects"].append((layer, *(float(value) for value in match.groups())))
        elif keyword not in SKIPPED:
            raise AbstractError(f"{where}: unknown statement {keyword}")
        if not line.endswith(";") and keyword not in ("MACRO", "PIN", "PORT", "OBS", "END"):
            raise AbstractError(f"{where}: statement without ';'")

    for name, body in macros.items():
        if body["size"] is None:
            raise AbstractError(f"{path}: macro {name} has no SIZE")
    return macros


LI1_TRACKS = (rules.TRACK_X_OFFSET / 1000, rules.TRACK_X_PITCH / 1000,
              rules.TRACK_Y_OFFSET / 1000, rules.TRACK_Y_PITCH / 1000)


def off_track_pins(macro, tracks=LI1_TRACKS, layer="li1"):
    """Signal pins on a layer whose rectangles are not centred on a track point."""
    x_offset, x_pitch, y_offset, y_pitch = tracks
    misses = []
    for name, pin in macro["pins"].items():
        if pin["use"] in ("POWER", "GROUND"):
            continue
        for rect_layer, x0, y0, x1, y1 in pin["rects"]:
            if rect_layer != layer:
                continue
            x = ((x0 + x1) / 2 - x_offset) / x_pitch
            y = ((y0 + y1) / 2 - y_offset) / y_pitch
            if abs(x - round(x)) > 1e-6 or abs(y - round(y)) > 1e-6:
                misses.append(f"{name} at ({(x0 + x1) / 2:.3f}, {(y0 + y1) / 2:.3f})")
    return misses
