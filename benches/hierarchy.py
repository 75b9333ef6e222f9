# ------------------------------------------------------------------------------
# hierarchy.py    Flattened device terminals of the cell netlists
# ------------------------------------------------------------------------------
from collections import namedtuple

Device = namedtuple("Device", "path cell model nodes")


def read_cells(paths):
    cells = {}
    for path in paths:
        name = None
        for raw in open(path):
            line = raw.split("$")[0].split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w]
                cells[name] = {"ports": ports, "instances": []}
            elif head == ".ends":
                name = None
            elif name and head.startswith("x"):
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                cells[name]["instances"].append((head, nodes[:-1], nodes[-1]))
    return cells


def flatten(cells, top_line, models):
    """Devices of the given models below one instance line of the deck, with ngspice's node names."""
    words = top_line.lower().split()
    found = []

    def walk(cell, path, netmap):
        for inst, nodes, sub in cells[cell]["instances"]:
            mapped = [netmap.get(n, n if n == "0" else f"{path}.{n}") for n in nodes]
            if sub in models:
                found.append(Device(f"{path}.{inst}", cell, sub, mapped))
            elif sub in cells:
                walk(sub, f"{path}.{inst}", dict(zip(cells[sub]["ports"], mapped)))

    top = words[-1]
    walk(top, words[0], dict(zip(cells[top]["ports"], words[1:-1])))
    return found
