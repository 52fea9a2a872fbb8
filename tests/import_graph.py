# ----------------------------------------------------------------------------
# import_graph.py  imports among the modules of one package
# ----------------------------------------------------------------------------
import ast
import pathlib


class GraphError(Exception):
    pass


def modules(folder, package):
    """Dotted module name to file, for every .py file under folder/package."""
    top = pathlib.Path(folder) / package
    if not (top / "__init__.py").is_file():
        raise GraphError(f"{top} is not a package")
    found = {}
    for path in sorted(top.rglob("*.py")):
        parts = list(path.relative_to(folder).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def imports(path, package, known):
    """Modules of the package that one file imports, at any depth of its code.

    'from a.b import c' counts a.b.c when that is a module and a.b otherwise.
    """
    try:
        tree = ast.parse(pathlib.Path(path).read_text(), filename=str(path))
    except SyntaxError as error:
        raise GraphError(f"{path}: line {error.lineno}: {error.msg}") from None
    named = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise GraphError(f"{path}: line {node.lineno}: relative import")
            base = node.module or ""
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base
                       for alias in node.names]
        else:
            continue
        for target in targets:
            if target == package or target.startswith(package + "."):
                if target not in known:
                    raise GraphError(f"{path}: line {node.lineno}: {target} is not a module "
                                     f"of {package}")
                named.add(target)
    return named


def graph(folder, package):
    """Module to the set of package modules it imports, packages' own files left out."""
    known = modules(folder, package)
    return {name: imports(path, package, known) - {name}
            for name, path in known.items() if path.name != "__init__.py"}


def cycles(edges):
    """Every cycle of the graph, each once, as a list starting at its least module."""
    found = set()

    def walk(start, node, trail):
        for after in sorted(edges.get(node, ())):
            if after == start:
                found.add(tuple(trail))
            elif after > start and after not in trail:
                walk(start, after, trail + [after])

    for start in sorted(edges):
        walk(start, start, [start])
    return [list(cycle) for cycle in sorted(found)]
