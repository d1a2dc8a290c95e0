"""Magic's per-finger extraction of a cell, merged back into the devices of its schematic."""

import argparse
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", re.IGNORECASE)
JUNCTIONS = ("as", "ad", "ps", "pd")
WIDTH_TOLERANCE = 0.01


class MergeError(Exception):
    pass


def number(word, where=""):
    match = NUMBER.fullmatch(word.strip("'\"{}"))
    if not match:
        raise MergeError(f"{where}cannot read the number {word!r}")
    return float(match[1]) * SCALES[match[2].lower()]


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line: str

    @property
    def mos(self):
        return bool(MOS.fullmatch(self.model))

    def value(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise MergeError(f"{self.name} has no {key}: {self.line}")
            return default
        return number(self.params[key], f"{self.name}: ")

    @property
    def multiplier(self):
        m = self.value("m", 1.0)
        if m < 1 or m != round(m):
            raise MergeError(f"{self.name} has m={self.params['m']}, which is no whole count")
        return int(m)


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    wires: list = field(default_factory=list)  # bare R and C elements, as [name, a, b, value]


def _restore_top(text):
    """xschem writes its top cell as **.subckt and **.ends, with *+ for a long port list."""
    text = re.sub(r"(?m)^\*\*\.subckt\b(.*(?:\n\*\+.*)*)", lambda match: ".subckt" + match[1].replace("\n*+", " "), text)
    return re.sub(r"(?m)^\*\*\.ends\b", ".ends", text)


def read_netlist(path):
    source = Path(path)
    try:
        text = source.read_text()
    except OSError as error:
        raise MergeError(f"{source}: {error.strerror}") from None
    lines = []
    for raw in _restore_top(text).splitlines():
        line = re.sub(r"\s\$\s.*$|;.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{source}: a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    found = []
    inside = None
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        first = words[0].lower()
        if first == ".subckt":
            if inside is not None or len(words) < 2:
                raise MergeError(f"{source}: unexpected {line!r}")
            inside = Netlist(words[1], [word for word in words[2:] if "=" not in word])
        elif first == ".ends":
            if inside is None:
                raise MergeError(f"{source}: .ends with no .subckt")
            found.append(inside)
            inside = None
        elif first.startswith("."):
            if inside is not None:
                raise MergeError(f"{source}: {line!r} inside .subckt {inside.name}")
        elif inside is None:
            raise MergeError(f"{source}: element outside a .subckt: {line!r}")
        else:
            _element(inside, words, line, source)
    if inside is not None:
        raise MergeError(f"{source}: .subckt {inside.name} has no .ends")
    if len(found) != 1:
        raise MergeError(f"{source}: holds {len(found)} subcircuits, not one flat cell")
    return found[0]


def _element(netlist, words, line, source):
    letter = words[0][0].upper()
    if letter in "RC" and len(words) == 4 and "=" not in line:
        netlist.wires.append([words[0], words[1], words[2], number(words[3], f"{source}: {words[0]}: ")])
        return
    if letter != "X":
        raise MergeError(f"{source}: cannot read {line!r}")
    first = next((n for n, word in enumerate(words) if "=" in word), len(words))
    plain, pairs = words[1:first], [word.split("=", 1) for word in words[first:]]
    if len(plain) < 3 or any(len(pair) != 2 or not all(pair) for pair in pairs):
        raise MergeError(f"{source}: cannot read {line!r}")
    device = Device(words[0], plain[:-1], plain[-1], {key.lower(): value for key, value in pairs}, line)
    if device.mos:
        if len(device.nodes) != 4:
            raise MergeError(f"{source}: {device.name} needs drain, gate, source and bulk: {line!r}")
        for key in ("w", "l", *(key for key in JUNCTIONS if key in device.params)):
            device.value(key)
    netlist.devices.append(device)


def _size(device):
    return tuple(round(device.value(key) * 1e9, 3) for key in ("w", "l"))


def name_nets(magic, schematic):
    """{Magic's net: the schematic's} for the nets that Magic left unnamed, found through the resistors and capacitors."""
    known = {node for device in schematic.devices for node in device.nodes} | set(schematic.ports)
    mapping = {node: node for device in magic.devices for node in device.nodes if node in known}
    taken = set(mapping.values())
    left = [device for device in magic.devices if not device.mos]
    candidates = [device for device in schematic.devices if not device.mos]
    changed = True
    while changed:
        changed = False
        for device in left:
            unnamed = [node for node in device.nodes if node not in mapping]
            if not unnamed:
                continue
            answers = set()
            for other in candidates:
                if other.model.lower() != device.model.lower() or _size(other) != _size(device):
                    continue
                # Magic may write a resistor's or capacitor's two ends either way round
                for order in ((0, 1), (1, 0)):
                    nodes = [device.nodes[i] for i in order] + device.nodes[2:]
                    if len(nodes) != len(other.nodes):
                        continue
                    pairs = dict(zip(nodes, other.nodes))
                    if all(mapping.get(ours, theirs if theirs not in taken else None) == theirs for ours, theirs in pairs.items()):
                        answers.add(tuple(sorted((ours, theirs) for ours, theirs in pairs.items() if ours not in mapping)))
            if len(answers) == 1:
                for ours, theirs in next(iter(answers)):
                    mapping[ours] = theirs
                    taken.add(theirs)
                changed = True
    return mapping


@dataclass
class Merged:
    text: str
    fingers: int
    devices: int
    dummies: list
    capacitors: int
    refingered: list  # (names, fingers drawn, fingers in the schematic)


def merge(magic, schematic, command="python3 -m hipvue.extracted", pre_layout=None):
    if magic.name.lower() != schematic.name.lower():
        raise MergeError(f"Magic's netlist is of {magic.name}, the schematic of {schematic.name}")
    if sorted(magic.ports) != sorted(schematic.ports):
        raise MergeError(f"ports differ: Magic has {' '.join(magic.ports)}, the schematic {' '.join(schematic.ports)}")

    # nets that Magic left unnamed
    mapping = name_nets(magic, schematic)
    unnamed = sorted({node for device in magic.devices for node in device.nodes if node not in mapping})
    if unnamed:
        raise MergeError(f"Magic's nets {', '.join(unnamed[:5])} match no net of the schematic")
    for device in magic.devices:
        device.nodes = [mapping[node] for node in device.nodes]
    floating = {node for _, *nodes, _ in magic.wires for node in nodes} - set(mapping) - {"0"}
    clashes = floating & set(mapping.values())
    if clashes:
        raise MergeError(f"Magic's floating nets {', '.join(sorted(clashes))} bear names of the schematic")
    wires = [[name, mapping.get(a, a), mapping.get(b, b), value] for name, a, b, value in magic.wires]

    # resistors and capacitors, counted
    counts = [Counter(), Counter()]
    for side, netlist in enumerate((magic, schematic)):
        for device in netlist.devices:
            if not device.mos:
                counts[side][device.model.lower()] += device.multiplier
    if counts[0] != counts[1]:
        models = sorted(set(counts[0]) | set(counts[1]))
        raise MergeError("Magic and the schematic hold other devices: "
                         + ", ".join(f"{model} {counts[0][model]} against {counts[1][model]}" for model in models if counts[0][model] != counts[1][model]))

    # transistors, grouped by what LVS sees as parallel
    def key(device):
        drain, gate, source, bulk = device.nodes
        return device.model.lower(), round(device.value("l") * 1e9, 3), gate, bulk, frozenset((drain, source))

    fingers, dummies = defaultdict(list), []
    for device in magic.devices:
        if device.mos:
            if device.nodes[0] == device.nodes[1] == device.nodes[2]:
                dummies.append(device)
            else:
                fingers[key(device)].append(device)
    wanted = defaultdict(list)
    for device in schematic.devices:
        if device.mos:
            wanted[key(device)].append(device)

    problems = []
    for group in sorted(set(fingers) - set(wanted), key=str):
        names = " ".join(device.name for device in fingers[group][:4])
        problems.append(f"Magic's {len(fingers[group])} fingers of {group[0]} ({names}) on {_describe(group)} match no schematic device")
    for group in sorted(set(wanted) - set(fingers), key=str):
        problems.append(f"schematic {' '.join(device.name for device in wanted[group])} on {_describe(group)} has no drawn fingers")
    for group in sorted(set(wanted) & set(fingers), key=str):
        drawn = sum(device.value("w") for device in fingers[group])
        meant = sum(device.value("w") * device.multiplier for device in wanted[group])
        if abs(drawn - meant) > WIDTH_TOLERANCE * meant:
            problems.append(f"{' '.join(device.name for device in wanted[group])}: drawn {drawn * 1e6:.4g} um wide against "
                            f"{meant * 1e6:.4g} um in the schematic")
        shapes = {(device.value("w"), device.value("ng", 1.0), device.multiplier) for device in wanted[group]}
        if len(shapes) > 1:
            problems.append(f"{' '.join(device.name for device in wanted[group])} are parallel but of other sizes, "
                            "so their fingers cannot be shared out")
    if problems:
        raise MergeError("; ".join(problems))

    lines = []
    for device in schematic.devices:
        if device.mos:
            lines.append(_with_junctions(device, fingers[key(device)], len(wanted[key(device)]), pre_layout))
        else:
            lines.append(device.line)
    lines += [f"{name} {a} {b} {value:.6g}" for name, a, b, value in wires]
    header = f"* {schematic.name}: Magic's extraction merged into the schematic's devices. Generated by {command}; do not edit."
    text = "\n".join([header, f".subckt {schematic.name} {' '.join(schematic.ports)}", *lines, f".ends {schematic.name}", ""])
    refingered = []
    for group, devices in wanted.items():
        meant = sum(round(device.value("ng", 1.0)) * device.multiplier for device in devices)
        if meant != len(fingers[group]):
            refingered.append((" ".join(device.name for device in devices), len(fingers[group]), meant))
    return Merged(text, sum(map(len, fingers.values())), sum(map(len, wanted.values())), dummies,
                  sum(1 for name, *_ in wires if name[0].upper() == "C"), refingered)


def _describe(group):
    model, length, gate, bulk, ends = group
    return f"L {length:g} nm, gate {gate}, bulk {bulk}, {' and '.join(sorted(ends))}"


def _with_junctions(device, fingers, parallel, pre_layout=None):
    """The schematic's line, with the drawn junctions of its share of the fingers."""
    drain, _, source, _ = device.nodes
    total = dict.fromkeys(JUNCTIONS, 0.0)
    for finger in fingers:
        values = {key: finger.value(key, 0.0) for key in JUNCTIONS}
        if finger.nodes[0] != drain and drain != source:
            values = {"as": values["ad"], "ad": values["as"], "ps": values["pd"], "pd": values["ps"]}
        for key_name in JUNCTIONS:
            total[key_name] += values[key_name]
    share = 1 / (device.multiplier * parallel)
    # The kit's model recomputes all four from w and ng when as is zero, so a source with no
    # area of its own must not come out as exactly zero.
    if total["as"] <= 0:
        raise MergeError(f"{device.name}: its fingers give the source {source} no junction area")
    words = [device.name, *device.nodes, device.model]
    words += [f"{key}={value}" for key, value in device.params.items() if key not in (*JUNCTIONS, "pre_layout")]
    words += [f"{key}={total[key] * share:.6g}" for key in JUNCTIONS]
    # Magic's deck gives no gate-to-contact or overlap capacitance back, so the model's own
    # (pre_layout=1, its default) stays in unless the lower bound is asked for.
    if pre_layout is not None:
        words.append(f"pre_layout={pre_layout}")
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hipvue.extracted",
                                     description="Merge Magic's per-finger extraction into the schematic's devices.")
    parser.add_argument("magic", help="Magic's flat netlist of the cell (signoff extract)")
    parser.add_argument("schematic", help="the xschem netlist of the same cell")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--pre-layout", type=int, choices=(0, 1),
                        help="set the model's pre_layout on every transistor; 0 drops its overlap and "
                             "fringe capacitance, which gives the lower bound of the extracted load")
    args = parser.parse_args(argv)
    try:
        merged = merge(read_netlist(args.magic), read_netlist(args.schematic),
                       f"python3 -m hipvue.extracted {args.magic} {args.schematic}", args.pre_layout)
    except MergeError as error:
        print(f"hipvue.extracted: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(merged.text)
    print(f"{args.output}: {merged.fingers} fingers into {merged.devices} transistors, "
          f"{len(merged.dummies)} shorted dummies dropped, {merged.capacitors} wiring capacitors")
    # the schematic's ng is kept, so the kit's model sees its fingers, not the drawn ones
    for names, drawn, meant in merged.refingered:
        print(f"  {names}: {drawn} fingers drawn, {meant} in the schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
