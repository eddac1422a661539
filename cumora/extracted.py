import argparse
import re
import sys
from collections import defaultdict
from decimal import Decimal, InvalidOperation
from pathlib import Path

UNIT = re.compile(r"(?:sky130_fd_pr__)?res_xhigh_po(?:_(\d+)p(\d+))?", re.IGNORECASE)
FET = re.compile(r"(?:sky130_fd_pr__)?[np]fet_\w+", re.IGNORECASE)
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", re.IGNORECASE)
EXPONENTS = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}


class Garbled(Exception):
    pass


class Unresolved(Exception):
    pass


def scale(suffix):
    suffix = suffix.lower()
    return EXPONENTS.get("meg" if suffix.startswith("meg") else suffix[:1], 0)


def number(text):
    """(value, suffix as written) of a SPICE number such as 26.21, 1.5e-15 or 3.3f."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    try:
        return Decimal(match[1]).scaleb(scale(match[2])), match[2]
    except InvalidOperation:
        raise ValueError(text) from None


def written(value, suffix):
    """value in the scale of suffix, without an exponent."""
    return f"{value.scaleb(-scale(suffix)).normalize():f}{suffix}"


class Card:
    """One element of the netlist and the lines it came from."""

    def __init__(self, lines, scope):
        self.lines, self.scope = lines, scope
        words = re.sub(r"\s*=\s*", "=", " ".join([lines[0], *(line[1:] for line in lines[1:])])).split()
        self.name, self.model, self.params, self.unit = words[0], "", [], None
        letter = self.name[0].lower()
        if not letter.isalpha() or len(words) < 3:
            raise Garbled(f"can't read the line '{lines[0][:80]}'")

        if letter == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if words[1:len(positional) + 1] != positional or len(positional) < 2:
                raise Garbled(f"can't tell the nodes from the subcircuit in '{lines[0][:80]}'")
            *self.nodes, self.model = positional
            for word in words[len(positional) + 1:]:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise Garbled(f"can't read the parameter '{word}' of {self.name}")
                self.params.append((key, value))
        elif letter in "crl":
            if len(words) < 4:
                raise Garbled(f"{self.name} has no value")
            self.nodes = words[1:3]
            if letter == "c":
                try:
                    self.farads = number(words[3])[0]
                except ValueError:
                    raise Garbled(f"can't read the value '{words[3]}' of {self.name}") from None
        else:
            self.nodes = [word for word in words[1:] if "=" not in word]

        self.finger = None
        if FET.fullmatch(self.model) and len(self.nodes) == 4:
            values = {key.lower(): value for key, value in self.params}
            try:
                sizes = {key: number(values[key])[0] for key in ("w", "l", "ad", "as", "pd", "ps") if key in values}
                single = number(values.get("m", "1"))[0] == 1 and number(values.get("nf", "1"))[0] == 1
            except ValueError:
                raise Garbled(f"can't read the sizes of {self.name}") from None
            if not {"w", "l"} <= sizes.keys():
                raise Garbled(f"{self.name} has no w or no l")
            if single:
                drain, gate, source, body = (node.lower() for node in self.nodes)
                self.sizes = sizes
                self.finger = (self.model.lower(), gate, body, frozenset((drain, source)), sizes["l"], frozenset(sizes))

        fixed = UNIT.fullmatch(self.model)
        if fixed and len(self.nodes) == 3:
            values = {key.lower(): value for key, value in self.params}
            try:
                self.width = Decimal(f"{fixed[1]}.{fixed[2]}") if fixed[1] else number(values["w"])[0]
                self.length, self.suffix = number(values["l"])
                single = number(values.get("m", "1"))[0] == 1
            except (KeyError, ValueError):
                raise Garbled(f"can't read the w, l and m of {self.name}") from None
            if single:
                self.unit = (self.model.lower(), self.width, self.nodes[2].lower())

    @property
    def capacitor(self):
        return self.name[0].lower() == "c"


def parse(text):
    """The netlist in order, as lines that pass through and Cards, with each scope's kept nodes and .ends line."""
    if not text.strip():
        raise Garbled("the netlist is empty")
    entries = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not entries or isinstance(entries[-1], str):
                raise Garbled(f"a continuation line follows no element: '{line[:80]}'")
            entries[-1].append(line)
        elif not line.strip() or line.lstrip()[0] in "*.":
            entries.append(line)
        else:
            entries.append([line])

    items, ports, ends, scope, shared = [], {0: set()}, {}, 0, {"0", "gnd"}
    for entry in entries:
        if not isinstance(entry, str):
            items.append(Card(entry, scope))
            continue
        words = entry.lower().split()
        if words[:1] == [".subckt"]:
            if scope or len(words) < 2:
                raise Garbled("a .subckt line has no name or starts inside another")
            scope = len(ports)
            ports[scope] = {node for node in words[2:] if "=" not in node}
        elif words[:1] == [".ends"]:
            if not scope:
                raise Garbled(".ends without .subckt")
            ends[scope], scope = len(items), 0
        elif words[:1] == [".global"]:
            shared.update(words[1:])
        items.append(entry)
    if scope:
        raise Garbled("a .subckt has no .ends")
    return items, {scope: nodes | shared for scope, nodes in ports.items()}, ends


def chains(cards, kept):
    """Every run of two or more units in series: (units from one end, first end, last end, inner nodes).

    A node is inner when it is not kept (a port or a global) and touches only two units alike and capacitors.
    """
    users = defaultdict(list)
    for card in cards:
        for place, node in enumerate(card.nodes):
            users[node.lower()].append((card, "end" if card.unit and place < 2 else "cap" if card.capacitor else "other"))

    def inner(node):
        ends = [card for card, role in users[node.lower()] if role == "end"]
        return (node.lower() not in kept and len(ends) == 2 and ends[0] is not ends[1] and ends[0].unit == ends[1].unit
                and all(role in ("end", "cap") for _, role in users[node.lower()]))

    found, seen = [], set()
    units = [card for card in cards if card.unit]
    for start in units:
        middle = [inner(node) for node in start.nodes[:2]]
        if id(start) in seen or middle.count(True) != 1:
            continue
        outer = start.nodes[middle.index(False)]
        run, inside, card, entry = [], [], start, outer
        while True:
            run.append(card)
            seen.add(id(card))
            leave = card.nodes[1] if card.nodes[0].lower() == entry.lower() else card.nodes[0]
            if not inner(leave):
                break
            inside.append(leave)
            card = next(other for other, role in users[leave.lower()] if role == "end" and other is not card)
            entry = leave
        # The kit's model reads the substrate bias at one terminal only, so the direction of a merged
        # instance moves its value. Ends go in name order to keep it independent of Magic's device order.
        first, last = sorted((outer, leave), key=str.lower)
        found.append((run, first, last, inside))

    closed = [card.name for card in units if id(card) not in seen and all(inner(node) for node in card.nodes[:2])]
    if closed:
        raise Unresolved(f"the units {', '.join(closed[:4])} close a loop, so their chain has no ends")
    return found


def fingers(cards):
    """Groups of two or more transistor fingers that share model, length, gate, body and both channel ends."""
    groups = defaultdict(list)
    for card in cards:
        if card.finger:
            groups[card.finger].append(card)
    return [group for group in groups.values() if len(group) > 1]


def parallel(group):
    """One instance for a group of fingers, with the widths and the junction areas and perimeters added up.

    A finger drawn the other way round adds its source junction to the drain side of the first.
    """
    head = group[0]
    drain = head.nodes[0].lower()
    total = defaultdict(Decimal)
    for card in group:
        flipped = card.nodes[0].lower() != drain
        for key, value in card.sizes.items():
            if key != "l":
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if flipped else key
                total[side] += value
    sizes = " ".join(f"{key}={total[key].normalize():f}" for key in ("ad", "as", "pd", "ps", "w") if key in head.sizes)
    return f"{head.name} {' '.join(head.nodes)} {head.model} {sizes} l={head.sizes['l'].normalize():f} nf={len(group)}"


def merge(text):
    """The netlist with each chain of units as one instance. Returns (text, units merged, instances made)."""
    items, kept, ends = parse(text)
    replaced, dropped, moved, merged, made, joined = {}, set(), defaultdict(lambda: defaultdict(Decimal)), 0, 0, 0

    for scope in kept:
        cards = [item for item in items if isinstance(item, Card) and item.scope == scope]
        spread = {}
        for group in fingers(cards):
            replaced[id(group[0])] = parallel(group)
            dropped.update(id(card) for card in group[1:])
            joined += len(group)
        for run, first, last, inside in chains(cards, kept[scope]):
            head = run[0]
            length = sum(card.length for card in run)
            params = " ".join(f"{key}={written(length, head.suffix) if key.lower() == 'l' else value}" for key, value in head.params)
            replaced[id(head)] = f"{head.name} {first} {last} {head.nodes[2]} {head.model} {params}"
            dropped.update(id(card) for card in run[1:])
            spread.update({node.lower(): (first, last) for node in inside})
            merged, made = merged + len(run), made + 1

        # Each inner node's capacitance goes half to either end of its chain
        for card in cards:
            if card.capacitor and any(node.lower() in spread for node in card.nodes):
                dropped.add(id(card))
                sides = [[(end, Decimal("0.5")) for end in spread[node.lower()]] if node.lower() in spread else [(node, Decimal(1))]
                         for node in card.nodes]
                for a, share_a in sides[0]:
                    for b, share_b in sides[1]:
                        if a.lower() != b.lower():
                            moved[scope][tuple(sorted((a, b), key=str.lower))] += card.farads * share_a * share_b

    taken = {item.name.lower() for item in items if isinstance(item, Card)}

    def added(scope):
        lines = []
        for (a, b), farads in moved[scope].items():
            name = next(f"Cmerged{n}" for n in range(len(taken) + len(lines) + 1) if f"cmerged{n}" not in taken)
            taken.add(name.lower())
            lines.append(f"{name} {a} {b} {float(farads):.6g}")
        return lines

    out = []
    for place, item in enumerate(items):
        if place in ends.values():
            out += added(next(scope for scope, at in ends.items() if at == place))
        if isinstance(item, str):
            out.append(item)
        elif id(item) in replaced:
            out.append(replaced[id(item)])
        elif id(item) not in dropped:
            out += item.lines
    out += added(0)
    if out and out[0].startswith("*"):
        out.insert(1, "* transistor fingers in parallel and res_xhigh_po units in series merged into one instance each")
    return "\n".join(out) + "\n", merged, made, joined


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cumora.extracted",
                                     description="Merge the parallel transistor fingers and the chains of res_xhigh_po units of an extracted netlist.")
    parser.add_argument("netlist", help="netlist written by 'signoff extract'")
    options = parser.parse_args(argv)
    try:
        text, merged, made, joined = merge(Path(options.netlist).read_text())
    except (OSError, UnicodeDecodeError, Garbled, Unresolved) as error:
        sys.exit(f"extracted: {options.netlist}: {error}")
    sys.stdout.write(text)
    print(f"extracted: {joined} transistor fingers merged by group, {merged} res_xhigh_po units merged into {made} instances", file=sys.stderr)


if __name__ == "__main__":
    main()
