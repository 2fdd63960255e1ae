"""The ladder's topology and passive elements, read from its SPICE netlist."""
import re
from dataclasses import dataclass
from pathlib import Path

from milan import netlist

OTA_CELL = "milan_ota"
OTA_PORTS = ("vdd", "vss", "inap", "inan", "inbp", "inbn", "outp", "outn", "vcm", "vbp", "pd")
ELEMENT_MODELS = ("cap_cmim", "cparasitic")
GROUND = ("0", "vss", "gnd")


class LadderError(ValueError):
    """The netlist does not hold a ladder that the model can describe."""


@dataclass(frozen=True)
class Terminal:
    """A single-ended net as a differential node: its stem and its side (+1 for p, -1 for n)."""
    node: str
    sign: int


@dataclass(frozen=True)
class Element:
    name: str
    plus: Terminal | None  # None is ground
    minus: Terminal | None
    key: str  # model and parameters, which name its simulated value


@dataclass(frozen=True)
class OtaInstance:
    name: str
    pair_a: Terminal  # inap's node, with the sense in which pair A sees it
    pair_b: Terminal
    out: Terminal


@dataclass(frozen=True)
class Ladder:
    nodes: tuple[str, ...]  # the input first, then every node an OTA drives
    input: str
    output: str
    otas: tuple[OtaInstance, ...]
    elements: tuple[Element, ...]
    left_out: tuple[str, ...]  # instances the model does not describe

    def element_keys(self):
        return sorted({element.key for element in self.elements})


def element_key(model, params):
    """A name for an element's simulated value, such as 'cap_cmim l=7u w=7u'."""
    words = sorted(word.lower() for word in params)
    for word in words:
        if "=" not in word:
            raise LadderError(f"cannot read the parameter {word!r} of a {model}")
    return " ".join([model] + words)


def stem(net):
    """The differential node of a net whose name ends in p or n."""
    if len(net) < 2 or net[-1] not in "pn":
        raise LadderError(f"{net} is not one side of a differential node")
    return Terminal(net[:-1], 1 if net[-1] == "p" else -1)


def differential(pos, neg, what):
    plus, minus = stem(pos), stem(neg)
    if plus.node != minus.node or plus.sign != -minus.sign:
        raise LadderError(f"{what}: {pos} and {neg} are not the two sides of one node")
    return plus


def read_ladder(text, name="milan_ladder", inputs=("inp", "inn"), outputs=("outp", "outn")):
    """The ladder subcircuit NAME of a netlist text, as differential nodes, OTAs and elements."""
    lines = netlist.subcircuit(text, name)
    ports = lines[0].split()[2:]
    for net in inputs + outputs:
        if net not in ports:
            raise LadderError(f"{net} is not a port of {name}")
    input_node = differential(*inputs, "input").node
    output_node = differential(*outputs, "output").node

    otas, raw_elements, left_out = [], [], []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0] not in "xX":
            if words and not words[0].startswith("*"):
                raise LadderError(f"{name}: cannot model the line {line!r}")
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets[-1]
        params = [word for word in words[1:] if "=" in word]
        if model == OTA_CELL:
            if len(nets) - 1 != len(OTA_PORTS):
                raise LadderError(f"{words[0]} has {len(nets) - 1} nets, not {len(OTA_PORTS)}")
            port = dict(zip(OTA_PORTS, nets))
            otas.append(OtaInstance(
                words[0],
                differential(port["inap"], port["inan"], f"{words[0]} pair A"),
                differential(port["inbp"], port["inbn"], f"{words[0]} pair B"),
                differential(port["outp"], port["outn"], f"{words[0]} output")))
        elif model in ELEMENT_MODELS:
            if len(nets) != 3:
                raise LadderError(f"{words[0]} has {len(nets) - 1} terminals, not 2")
            raw_elements.append((words[0], nets[0], nets[1], element_key(model, params)))
        else:
            left_out.append(f"{words[0]} ({model})")
    if not otas:
        raise LadderError(f"{name} holds no {OTA_CELL}")

    driven = [ota.out.node for ota in otas]
    if len(set(driven)) != len(driven):
        raise LadderError("two OTAs drive one node")
    if output_node not in driven:
        raise LadderError(f"no OTA drives the output node {output_node}")
    nodes = (input_node,) + tuple(driven)

    def terminal(net, element):
        if net.lower() in GROUND:
            return None
        side = stem(net)
        if side.node not in nodes:
            raise LadderError(f"{element} reaches {net}, which is neither ground nor a node")
        return side

    elements = tuple(Element(label, terminal(plus, label), terminal(minus, label), key)
                     for label, plus, minus, key in raw_elements)
    for ota in otas:
        for side in (ota.pair_a, ota.pair_b):
            if side.node not in nodes:
                raise LadderError(f"{ota.name} reads {side.node}, which no OTA drives")
    check_symmetry(elements)
    return Ladder(nodes, input_node, output_node, tuple(otas), elements, tuple(left_out))


def check_symmetry(elements):
    """Fail unless every element has a mirror image with p and n exchanged.

    The model solves the differential half-circuit, which holds only for a symmetric ladder.
    """
    def image(terminal):
        return None if terminal is None else Terminal(terminal.node, -terminal.sign)

    def shape(plus, minus, key):
        ends = sorted([plus, minus], key=lambda t: (t is None, t and (t.node, t.sign)))
        return (key, tuple(ends))

    count = {}
    for element in elements:
        entry = shape(element.plus, element.minus, element.key)
        count[entry] = count.get(entry, 0) + 1
    for element in elements:
        mirror = shape(image(element.plus), image(element.minus), element.key)
        if count.get(mirror, 0) != count[shape(element.plus, element.minus, element.key)]:
            raise LadderError(f"{element.name} has no mirror image on the other side")


def read_ladder_file(path):
    path = Path(path)
    if not path.exists():
        raise LadderError(f"{path} does not exist")
    return read_ladder(path.read_text())


FIXTURE_SOURCE = re.compile(r"^rsp\s+\S+\s+inp\s+(\S+)\s*$", re.M | re.I)
FIXTURE_LOAD = re.compile(r"^clp\s+outp\s+0\s+(\S+)\s*$", re.M | re.I)


@dataclass(frozen=True)
class Fixture:
    source_ohm: float  # a side, in series with each input
    load_f: float  # a side, from each output to ground


def read_fixture(text):
    """Source resistance and output load of the core's ac fixture."""
    source, load = FIXTURE_SOURCE.findall(text), FIXTURE_LOAD.findall(text)
    if len(source) != 1 or len(load) != 1:
        raise LadderError("the fixture does not hold one rsp to inp and one clp on outp")
    return Fixture(netlist.spice_number(source[0]), netlist.spice_number(load[0]))
