"""Gate lengths and series stacks of the transistor netlists"""

import pathlib
import re
import sys

LENGTH = "20n"
STACK_LIMIT = 8
MODELS = re.compile(r"^[np]mos_\w+$")


class NetlistError(ValueError):
    """A device line that cannot be read."""


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, length, where):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.bulk = bulk
        self.model = model
        self.length = length
        self.where = where


def logical_lines(path):
    """Lines with their continuations joined, comments dropped, and the line number of each."""
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].rstrip()
        if text.lstrip().startswith("*") or not text.strip():
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError("%s:%d: continuation without a line" % (path, number))
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
            continue
        joined.append((number, text))
    return joined


def parsed(path):
    """Each subcircuit of a file as its ports, its transistors and the subcircuits it places."""
    blocks = {}
    current = None
    for number, text in logical_lines(path):
        words = text.split()
        head = words[0].lower()
        where = "%s:%d" % (path.name, number)
        if head == ".subckt":
            if current is not None:
                raise NetlistError("%s: .subckt inside %s" % (where, current))
            if len(words) < 2:
                raise NetlistError("%s: .subckt without a name" % where)
            current = words[1]
            blocks[current] = (set(words[2:]), [], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError("%s: .ends without .subckt" % where)
            current = None
        elif head.startswith("n") or head.startswith("m"):
            if current is None:
                raise NetlistError("%s: device outside a subcircuit" % where)
            blocks[current][1].append(device(words, where))
        elif head.startswith("x") and current is not None:
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise NetlistError("%s: %s places no subcircuit" % (path.name, words[0]))
            blocks[current][2].append(names[-1])
    if current is not None:
        raise NetlistError("%s: subcircuit %s has no .ends" % (path.name, current))
    return blocks


def subcircuits(path):
    """Each subcircuit of a file as its ports and its transistors."""
    return {name: (ports, devices) for name, (ports, devices, _) in parsed(path).items()}


def device(words, where):
    """One transistor line: four nodes, a model of the kit and its parameters."""
    if len(words) < 6 or not MODELS.match(words[5]):
        raise NetlistError("%s: not a transistor line of four nodes and a kit model" % where)
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError("%s: parameter without a value: %s" % (where, word))
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    if "l" not in parameters:
        raise NetlistError("%s: %s has no gate length" % (where, words[0]))
    return Device(words[0], words[1], words[2], words[3], words[4], words[5], parameters["l"], where)


def stacks(ports, devices):
    """Series chains of one model and one gate net, joined at nets that no other terminal touches."""
    touches = {}
    for index, item in enumerate(devices):
        for net in (item.drain, item.source):
            touches.setdefault(net, []).append(index)
        touches.setdefault(item.gate, []).append(None)
        touches.setdefault(item.bulk, []).append(None)
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for net, users in touches.items():
        if net in ports or len(users) != 2 or None in users:
            continue
        first, second = (devices[index] for index in users)
        if users[0] != users[1] and first.model == second.model and first.gate == second.gate:
            parent[root(users[0])] = root(users[1])
    chains = {}
    for index in range(len(devices)):
        chains.setdefault(root(index), []).append(devices[index])
    return list(chains.values())


def problems(path):
    """Every device of a file at another length, and every stack longer than the limit."""
    found = []
    for name, (ports, devices) in subcircuits(path).items():
        for item in devices:
            if item.length != LENGTH:
                found.append("%s: %s in %s has l=%s" % (item.where, item.name, name, item.length))
        for chain in stacks(ports, devices):
            if len(chain) > STACK_LIMIT:
                found.append("%s: %s in %s is a stack of %d gates" % (chain[0].where, chain[0].name, name, len(chain)))
    return found


def device_lines(paths, top):
    """Transistor lines of a subcircuit with everything it places, kit cells left out."""
    own = {}
    placed = {}
    for path in paths:
        for name, (_, devices, children) in parsed(path).items():
            own[name] = len(devices)
            placed[name] = children

    def count(name):
        return own.get(name, 0) + sum(count(child) for child in placed.get(name, []) if child in own)

    if top not in own:
        raise NetlistError("no subcircuit %s" % top)
    return count(top)


def main(argv):
    paths = [pathlib.Path(arg) for arg in argv[1:]] or sorted(pathlib.Path("circuits").glob("*.sp"))
    found = []
    for path in paths:
        print("reading %s" % path, flush=True)
        found += problems(path)
    for line in found:
        print(line)
    for path in paths:
        for name in subcircuits(path):
            print("%s: %d device lines with what it places" % (name, device_lines(paths, name)))
    print("%d devices at another length or in a stack over %d gates" % (len(found), STACK_LIMIT))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
