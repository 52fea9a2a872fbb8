# ----------------------------------------------------------------------------
# klayout_tech.py  KLayout technology of the platform from the kit's
# ----------------------------------------------------------------------------
import argparse
import os
import pathlib
import re
import sys

LEFDEF = re.compile(r"(<lefdef>)(.*?)(</lefdef>)", re.S)


class TechnologyError(ValueError):
    pass


def technology(template, map_file, properties):
    """The kit's technology text with its LEF and DEF layer map named."""
    sections = LEFDEF.findall(template)
    if len(sections) != 1:
        raise TechnologyError(f"expected one <lefdef> section, found {len(sections)}")
    body = sections[0][1]
    if "<map-file" in body:
        raise TechnologyError("the <lefdef> section already names a map file")
    if "<lef-files>" not in body:
        raise TechnologyError("the <lefdef> section has no <lef-files> entry")

    # The flow replaces <lef-files> with its own list and keeps the map file.
    body = body.replace("<lef-files>", f"<map-file>{map_file}</map-file>\n   <lef-files>", 1)
    text = LEFDEF.sub(lambda match: match.group(1) + body + match.group(3), template)

    # The properties file is named by path, because the copy lives in build/.
    text, count = re.subn(r"<layer-properties_file>.*?</layer-properties_file>",
                          f"<layer-properties_file>{properties}</layer-properties_file>", text)
    if count != 1:
        raise TechnologyError("expected one <layer-properties_file> entry")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="klayout_tech")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--kit", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"))
                        / "sky130A" / "libs.tech" / "klayout" / "tech")
    arguments = parser.parse_args(argv)

    kit = arguments.kit
    paths = {name: kit / f"sky130A.{name}" for name in ("lyt", "map", "lyp")}
    for name, path in paths.items():
        if not path.is_file():
            sys.exit(f"klayout_tech: the kit's .{name} file {path} is missing")
    try:
        text = technology(paths["lyt"].read_text(), paths["map"], paths["lyp"])
    except TechnologyError as error:
        sys.exit(f"klayout_tech: {paths['lyt']}: {error}")

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)


if __name__ == "__main__":
    main()
