# SPICE hierarchy walk


class HierarchyError(ValueError):
    pass


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise HierarchyError(f"continuation line with nothing to continue: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """Each subcircuit's ports and its instance lines, split into words."""
    found = {}
    current = None
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise HierarchyError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = {"ports": ports, "instances": []}
        elif keyword == ".ends":
            if current is None:
                raise HierarchyError(".ends with no open subcircuit")
            current = None
        elif current is not None and keyword[0] == "x":
            found[current]["instances"].append(words)
    if current is not None:
        raise HierarchyError(f"subcircuit {current} is not closed")
    return found


def devices(text, top, model, instance="xdut", nets=None):
    """Every instance of a kit model below top: its path and its terminal nets as seen from the bench.

    A net of a subcircuit port is named by the net it joins above; any other net gets the
    instance path (xdut.xbias.node), which is how a bench probes inner nets.
    """
    cells = subcircuits(text)
    if top not in cells:
        raise HierarchyError(f"the netlist holds no subcircuit {top}")
    nets = nets or {port: port for port in cells[top]["ports"]}
    found = []

    def walk(cell, path, mapping, depth):
        if depth > 20:
            raise HierarchyError(f"subcircuits nest deeper than 20 levels at {path}")
        for words in cells[cell]["instances"]:
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise HierarchyError(f"{cell}: instance {words[0]} names no subcircuit")
            name, terminals = positional[-1], positional[:-1]
            resolved = [mapping.get(terminal, f"{path}.{terminal}") for terminal in terminals]
            if name == model:
                parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                found.append({"path": f"{path}.{words[0]}", "nets": resolved,
                              "parameters": {key.lower(): value for key, value in parameters.items()}})
            elif name in cells:
                ports = cells[name]["ports"]
                if len(ports) != len(terminals):
                    raise HierarchyError(f"{cell}: {words[0]} gives {len(terminals)} nets to {name}, "
                                         f"which has {len(ports)} ports")
                walk(name, f"{path}.{words[0]}", dict(zip(ports, resolved)), depth + 1)

    walk(top, instance, nets, 0)
    return found

