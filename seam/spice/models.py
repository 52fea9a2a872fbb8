# ----------------------------------------------------------------------------
# models.py  reduced model deck of one kit corner
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from seam.spice import ngspice

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# Kit files are read and written as Latin-1 so that any byte passes through
# unchanged and the deck is the same byte for byte on every run.
ENCODING = "latin-1"

OPTIONS  = {".option", ".options", ".opt"}
INCLUDES = {".include", ".inc"}
RULE     = "* " + "-" * 76


class ModelError(Exception):
    pass


@dataclass
class Statement:
    kind:   str
    name:   str
    lines:  list
    source: Path


# ----------------------------------------------------------------------------
# Reading the kit
# ----------------------------------------------------------------------------
def read_lines(path, including):
    if not path.is_file():
        raise ModelError(f"{including}: included file {path} not found")
    return path.read_text(encoding=ENCODING).splitlines()


def include_name(words, path, number):
    if len(words) != 2:
        raise ModelError(f"{path}:{number}: include line has no single file name")
    return words[1].strip("\"'")


def statements(lines, path, first, chain):
    """Top-level statements of lines from path, includes followed in place."""
    result  = []
    current = None
    index   = 0
    while index < len(lines):
        number = first + index
        text   = lines[index]
        words  = text.split()
        index += 1

        # Comments
        if not words or words[0].startswith("*"):
            continue

        # Continuations
        if words[0].startswith("+"):
            if current is None:
                raise ModelError(f"{path}:{number}: continuation line follows no statement")
            current.lines.append(text)
            continue

        keyword = words[0].lower()
        current = None

        # Subcircuit blocks
        if keyword == ".subckt":
            if len(words) < 2:
                raise ModelError(f"{path}:{number}: .subckt without a name")
            block = [text]
            depth = 1
            while depth and index < len(lines):
                inner = lines[index].split()
                index += 1
                block.append(lines[index - 1])
                if inner and inner[0].lower() == ".subckt":
                    depth += 1
                elif inner and inner[0].lower() == ".ends":
                    depth -= 1
            if depth:
                raise ModelError(f"{path}:{number}: .subckt {words[1]} has no .ends")
            result.append(Statement("subckt", words[1].lower(), block, path))

        elif keyword == ".param":
            current = Statement("param", "", [text], path)
            result.append(current)

        elif keyword in OPTIONS:
            current = Statement("option", "", [text], path)
            result.append(current)

        elif keyword == ".model":
            if len(words) < 2:
                raise ModelError(f"{path}:{number}: .model without a name")
            current = Statement("model", words[1].lower(), [text], path)
            result.append(current)

        # Included files
        elif keyword in INCLUDES:
            included = path.parent / include_name(words, path, number)
            if included.resolve() in chain:
                raise ModelError(f"{path}:{number}: {included} includes itself")
            included_lines = read_lines(included, f"{path}:{number}")
            result += statements(included_lines, included, 1, chain + [included.resolve()])

        # A statement not handled here could carry something the devices need,
        # so it stops the build rather than being dropped.
        else:
            raise ModelError(f"{path}:{number}: statement {words[0]} is not handled")
    return result


def section(library, process):
    """Lines of the .lib section named process and the number of its first line."""
    lines = library.read_text(encoding=ENCODING).splitlines()
    start = None
    for index, text in enumerate(lines):
        words = [word.lower() for word in text.split()]
        if start is None and words == [".lib", process.lower()]:
            start = index + 1
        elif start is not None and words[:1] == [".endl"]:
            return lines[start:index], start + 1
    if start is None:
        raise ModelError(f"{library}: section {process} not found")
    raise ModelError(f"{library}: section {process} has no .endl")


# ----------------------------------------------------------------------------
# Choosing what to keep
# ----------------------------------------------------------------------------
def tokens(statement):
    return {word.lower() for text in statement.lines for word in re.split(r"[\s=(){}]+", text) if word}


def base_name(model):
    """A binned model name such as nshort_model.12 without its bin."""
    return re.sub(r"\.\d+$", "", model)


def kept(found, devices, library, process):
    subckts = {}
    for statement in found:
        if statement.kind == "subckt":
            subckts.setdefault(statement.name, []).append(statement)

    for device in devices:
        if device.lower() not in subckts:
            raise ModelError(f"{library}: device {device} not found in section {process}")

    # Subcircuits the devices instantiate
    names = [device.lower() for device in devices]
    wanted = set(names)
    while names:
        for statement in subckts[names.pop()]:
            for word in tokens(statement):
                if word in subckts and word not in wanted:
                    wanted.add(word)
                    names.append(word)

    # Top-level models they name, every bin
    used = set()
    for name in wanted:
        for statement in subckts[name]:
            used |= tokens(statement)

    chosen = []
    for statement in found:
        if statement.kind in ("param", "option"):
            chosen.append(statement)
        elif statement.kind == "subckt" and statement.name in wanted:
            chosen.append(statement)
        elif statement.kind == "model" and (statement.name in used or base_name(statement.name) in used):
            chosen.append(statement)
    return chosen


# ----------------------------------------------------------------------------
# Writing the deck
# ----------------------------------------------------------------------------
def source_name(path, root):
    resolved = Path(os.path.normpath(path))
    try:
        return str(resolved.relative_to(root))
    except ValueError:
        return str(resolved)


def header(path, process, devices):
    listed = sorted({device.lower() for device in devices})
    command = (f"python -m seam.spice.models --process {process} "
               + " ".join(f"--device {device}" for device in listed) + " --out <file>")
    lines = [
        RULE,
        f"* {path.name}  reduced model deck of section {process}",
        RULE,
        f"* Written by seam.spice.models from section {process} of",
        f"* $PDK_ROOT/{LIBRARY}, for the devices",
    ]
    lines += [f"*   {device}" for device in listed]
    lines += [
        "* It keeps every .param and .option statement that the section reads, in",
        "* order, and only the subcircuits and models of these devices. Include it",
        "* in place of the .lib call, and rebuild it rather than edit it, with",
        f"*   {command}",
        RULE,
    ]
    return lines


def write_reduced(process, devices, path):
    """Write the reduced model deck of section process for devices to path."""
    if not devices:
        raise ModelError("no device named")
    try:
        library = ngspice.model_library(LIBRARY)
    except ngspice.NgspiceError as error:
        raise ModelError(str(error)) from None
    root = Path(os.path.normpath(Path(os.environ["PDK_ROOT"])))

    lines, first = section(library, process)
    chosen = kept(statements(lines, library, first, [library.resolve()]), devices, library, process)

    text = header(Path(path), process, devices)
    source = None
    for statement in chosen:
        if statement.source != source:
            source = statement.source
            text += ["", f"* {source_name(source, root)}"]
        text += statement.lines

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n", encoding=ENCODING)
    return path


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m seam.spice.models",
                                     description="Reduced model deck of one kit corner.")
    parser.add_argument("--process", required=True, help=".lib section of the kit library, such as tt or ss")
    parser.add_argument("--device", required=True, action="append", dest="devices",
                        help="full subcircuit name of a device, repeated for each device")
    parser.add_argument("--out", required=True, type=Path, help="deck to write")
    options = parser.parse_args(arguments)

    try:
        write_reduced(options.process, options.devices, options.out)
    except ModelError as error:
        print(f"models: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
