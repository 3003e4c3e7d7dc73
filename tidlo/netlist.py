import re
from dataclasses import dataclass, field
from pathlib import Path

GROUND = frozenset({"0", "gnd"})
MOS_MODELS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})
PMOS_MODELS = frozenset({"sg13_lv_pmos", "sg13_hv_pmos"})

# elements read with nodes, model or value and parameters
FULL = "xm"
TWO_NODES = "rcld"

# other elements keep the words after their nodes as written
NODE_COUNTS = {"v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "q": 3, "j": 3, "t": 4, "k": 0}

PAIRS = {"{": "}", "(": ")", "'": "'", '"': '"'}
KEY = re.compile(r"[a-z_][a-z0-9_.]*$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    rest: str = ""
    where: str = ""

    @property
    def kind(self):
        return self.name[0].lower()

    def line(self):
        words = [self.name, *self.nodes]
        if self.model:
            words.append(self.model)
        words += [f"{key}={value}" for key, value in self.params.items()]
        if self.rest:
            words.append(self.rest)
        return " ".join(words)


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    body: list
    where: str = ""

    @property
    def elements(self):
        return [item for item in self.body if isinstance(item, Element)]

    def instances_of(self, model):
        return [item for item in self.elements if item.kind == "x" and item.model == model]

    def lines(self, name=None):
        header = [".subckt", name or self.name, *self.ports]
        header += [f"{key}={value}" for key, value in self.params.items()]
        text = [" ".join(header)]
        text += [item.line() if isinstance(item, Element) else item for item in self.body]
        text.append(f".ends {name or self.name}")
        return text


@dataclass
class Netlist:
    subckts: dict = field(default_factory=dict)
    body: list = field(default_factory=list)
    includes: list = field(default_factory=list)

    def cell(self, name):
        name = name.lower()
        if name not in self.subckts:
            raise NetlistError(f"no subckt {name}")
        return self.subckts[name]

    def add(self, subckt):
        known = self.subckts.get(subckt.name)
        if known is not None and known.lines() != subckt.lines():
            raise NetlistError(f"{subckt.where}: subckt {subckt.name} is defined again, "
                               f"differently from {known.where}")
        self.subckts[subckt.name] = subckt


def logical_lines(text, source="netlist"):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation line with nothing to continue")
            where, previous = lines[-1]
            lines[-1] = (where, previous + " " + line[1:].strip())
            continue
        lines.append((f"{source}:{number}", line))
    return lines


def words(line, where="netlist"):
    line = re.sub(r"\s*=\s*", "=", line)
    found, current, stack = [], "", []
    for char in line:
        if stack:
            current += char
            if char == PAIRS[stack[-1]]:
                stack.pop()
            elif char in PAIRS and stack[-1] not in "'\"":
                stack.append(char)
        elif char.isspace():
            if current:
                found.append(current)
            current = ""
        else:
            if char in "})":
                raise NetlistError(f"{where}: unbalanced {char!r} in {line!r}")
            current += char
            if char in PAIRS:
                stack.append(char)
    if stack:
        raise NetlistError(f"{where}: unclosed {stack[-1]!r} in {line!r}")
    if current:
        found.append(current)
    return found


def parameters(tokens, owner, where):
    values = {}
    for token in tokens:
        if token.lower() == "params:":
            continue
        key, sign, value = token.partition("=")
        if not (sign and KEY.match(key) and value) or "=" in value.strip("{}'\""):
            raise NetlistError(f"{where}: cannot parse parameter {token!r} of {owner}")
        values[key.lower()] = value
    return values


def element(line, where="netlist"):
    tokens = words(line, where)
    name = tokens[0]
    if not re.match(r"[a-z]", name, re.IGNORECASE):
        raise NetlistError(f"{where}: cannot read line {line!r}")
    kind = name[0].lower()

    if kind in FULL or kind in TWO_NODES:
        positional = []
        for token in tokens[1:]:
            if "=" in token or token.lower() == "params:":
                break
            positional.append(token)
        params = parameters(tokens[1 + len(positional):], name, where)
        if kind in FULL:
            if len(positional) < 2:
                raise NetlistError(f"{where}: instance {name} has no nodes or no model")
            found = Element(name, [n.lower() for n in positional[:-1]], positional[-1].lower(), params,
                            where=where)
            check_mos(found)
            return found
        if len(positional) < 3:
            raise NetlistError(f"{where}: element {name} needs two nodes and a value or model")
        value = positional[2] if len(positional) == 3 else " ".join(positional[2:])
        return Element(name, [n.lower() for n in positional[:2]], value, params, where=where)

    count = NODE_COUNTS.get(kind)
    if count is None:
        raise NetlistError(f"{where}: unknown element {name}")
    if len(tokens) < 1 + count + (1 if count else 2):
        raise NetlistError(f"{where}: element {name} is cut short: {line!r}")
    rest = " ".join(tokens[1 + count:])
    return Element(name, [n.lower() for n in tokens[1:1 + count]], rest=rest, where=where)


def read(text, source="netlist"):
    netlist = Netlist()
    current = None
    control = False
    for where, line in logical_lines(text, source):
        keyword = line.split()[0].lower()
        if control:
            if keyword == ".endc":
                control = False
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".end":
            break
        elif keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            tokens = words(line, where)
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token.lower() == "params:":
                    break
                ports.append(token.lower())
            params = parameters(tokens[2 + len(ports):], tokens[1], where)
            current = Subckt(tokens[1].lower(), ports, params, [], where)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a subckt")
            netlist.add(current)
            current = None
        elif keyword in (".include", ".inc"):
            if current is not None:
                raise NetlistError(f"{where}: .include inside {current.name}")
            target = line.split(maxsplit=1)
            if len(target) < 2:
                raise NetlistError(f"{where}: .include without a file")
            netlist.includes.append(target[1].strip().strip("'\""))
        else:
            item = line if keyword.startswith(".") else element(line, where)
            (current.body if current is not None else netlist.body).append(item)
    if control:
        raise NetlistError(f"{source}: .control without .endc")
    if current is not None:
        raise NetlistError(f"{source}: subckt {current.name} has no .ends")
    return netlist


def read_files(*paths, follow=True):
    """Read the files, and the files that they include when follow is set,
    into one netlist; a subckt defined twice must be defined alike."""
    merged = Netlist()
    seen = set()

    def visit(path, depth):
        path = Path(path)
        if depth > 8:
            raise NetlistError(f"{path}: includes nested too deep")
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        netlist = read(path.read_text(), str(path))
        merged.body += netlist.body
        for subckt in netlist.subckts.values():
            merged.add(subckt)
        for target in netlist.includes:
            target = Path(target) if Path(target).is_absolute() else path.parent / target
            merged.includes.append(str(target))
            if follow:
                visit(target, depth + 1)

    for path in paths:
        visit(path, 0)
    return merged


@dataclass
class Leaf:
    element: Element
    path: tuple

    @property
    def nodes(self):
        return self.element.nodes


def check_mos(element):
    if element.model in MOS_MODELS and len(element.nodes) != 4:
        raise NetlistError(f"{element.where}: device {element.name} has {len(element.nodes)} terminals, "
                           f"expected d g s b")


def flatten(netlist, name, nets=None, prefix="", sep="_"):
    """Leaf elements of subckt name, with every subckt of the netlist expanded.

    nets maps the ports of name to outer nets (a port left out keeps its own
    name), an inner net n of the instance path p becomes p + sep + n, and
    ground stays ground. Subckts that the netlist does not define (kit devices,
    models loaded elsewhere) are leaves."""
    cell = netlist.cell(name)
    nets = dict(nets or {})
    missing = set(nets) - set(cell.ports)
    if missing:
        raise NetlistError(f"subckt {cell.name} has no ports {', '.join(sorted(missing))}")
    mapping = {port: nets.get(port, port) for port in cell.ports}
    return list(_expand(netlist, cell, mapping, prefix, sep, (), [cell.name]))


def _expand(netlist, cell, mapping, prefix, sep, path, stack):
    def net(node):
        if node in GROUND:
            return node
        if node in mapping:
            return mapping[node]
        return f"{prefix}{sep}{node}" if prefix else node

    for item in cell.body:
        if not isinstance(item, Element):
            if item.split()[0].lower() == ".param" and path:
                raise NetlistError(f"{cell.where}: cannot expand subckt {cell.name}, it holds .param")
            continue
        nodes = [net(node) for node in item.nodes]
        child = netlist.subckts.get(item.model) if item.kind == "x" else None
        if child is None:
            yield Leaf(Element(item.name, nodes, item.model, dict(item.params), item.rest, item.where), path)
            continue

        if child.name in stack:
            raise NetlistError(f"{item.where}: subckt {child.name} instantiates itself")
        if item.params or _uses(child, child.params):
            raise NetlistError(f"{item.where}: cannot expand {item.name}, subckt {child.name} takes parameters")
        if len(nodes) != len(child.ports):
            raise NetlistError(f"{item.where}: {item.name} has {len(nodes)} nodes, "
                               f"{child.name} has {len(child.ports)} ports")
        inner = f"{prefix}{sep}{item.name.lower()}" if prefix else item.name.lower()
        yield from _expand(netlist, child, dict(zip(child.ports, nodes)), inner, sep,
                           path + (item.name.lower(),), stack + [child.name])


def _uses(cell, names):
    if not names:
        return False
    pattern = re.compile(r"\b(" + "|".join(map(re.escape, names)) + r")\b", re.IGNORECASE)
    for item in cell.body:
        text = item if isinstance(item, str) else " ".join([item.model, item.rest, *item.params.values()])
        if pattern.search(text):
            return True
    return False


def flat_name(leaf, sep="_"):
    if not leaf.path:
        return leaf.element.name
    name = leaf.element.name
    return sep.join([name[0], *leaf.path, name])
