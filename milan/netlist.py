"""Netlist edits: the OTA with its common-mode loop opened, and extracted fingers merged."""
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    """The netlist does not hold what the edit needs."""


def subcircuit(text, name):
    """Lines of .subckt NAME to its .ends, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    start = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)]
    if len(start) != 1:
        raise NetlistError(f"found {len(start)} definitions of {name}")
    for k in range(start[0], len(lines)):
        if re.match(r"\.ends\b", lines[k], re.I):
            return lines[start[0]:k + 1]
    raise NetlistError(f"{name} has no .ends")


def open_cmfb(text, name="milan_ota", net="cmfb", new_name="milan_ota_open"):
    """Copy of NAME in which every MOS gate on NET outside the diode stack on NET moves to a new port.

    The copy has two more ports, NET (the amplifier's output) and NET_gate (the gates it drove),
    so a bench can inject a test signal between them with the loop closed at DC.
    """
    lines = subcircuit(text, name)
    header = lines[0].split()
    if net in header[2:]:
        raise NetlistError(f"{net} is a port of {name}")
    gate = f"{net}_gate"
    devices = []
    for line in lines[1:-1]:
        words = line.split()
        is_mos = len(words) > 5 and words[0][0] in "xXmM" and words[5] in MOS_MODELS
        devices.append((words, is_mos and words[2] == net))

    # The amplifier's own load is the diode-connected stack hanging from NET: every device
    # gated by NET whose drain lies on NET or on a source further down that stack.
    stack = {net}
    grew = True
    while grew:
        grew = False
        for words, gated in devices:
            if gated and words[1] in stack and words[3] not in stack:
                stack.add(words[3])
                grew = True

    body, moved = [], 0
    for words, gated in devices:
        if gated and words[1] not in stack:
            words[2] = gate
            moved += 1
        body.append(" ".join(words))
    if moved == 0:
        raise NetlistError(f"no gate on {net} in {name}")
    head = " ".join([".subckt", new_name] + header[2:] + [net, gate])
    return "\n".join([head] + body + [f".ends {new_name}"]) + "\n", moved


UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$")


def spice_number(text):
    """A SPICE number with an optional f, p, n, u, m or k suffix, in plain units."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNIT[match.group(2)]


def merge_fingers(text):
    """A flat extracted netlist with parallel MOS fingers merged into one device each.

    Magic extracts every finger of a multi-finger device, and every finger row of a stack, as a
    device of its own. Fingers with the same model, length, gate, bulk and channel nets become one
    device with their widths and ng set to their count; dummies (drain, gate and source on one net)
    are dropped. Each finger's junction areas and perimeters are added to the merged device's
    terminal on the same net, whichever way round the finger was drawn. Every other line is kept
    as it is. Returns the new text and the number of devices before and after.
    """
    out, groups, order, before = [], {}, [], 0
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xXmM" or words[5] not in MOS_MODELS:
            out.append(line)
            continue
        before += 1
        drain, gate, source, bulk = words[1:5]
        params = {}
        for word in words[6:]:
            key, sep, value = word.partition("=")
            if not sep:
                raise NetlistError(f"cannot read the parameter {word!r} in: {line}")
            params[key.lower()] = value
        if "w" not in params or "l" not in params:
            raise NetlistError(f"no w or l in: {line}")
        if drain == gate == source:
            continue
        key = (words[5], params["l"], gate, bulk, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": words[0], "nets": (drain, gate, source, bulk), "ng": 0,
                           "extra": {k: v for k, v in params.items()
                                     if k not in ("w", "l", "ng", "as", "ad", "ps", "pd")},
                           "w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["ng"] += int(params.get("ng", "1"))
        group["w"] += spice_number(params["w"])
        flipped = drain != group["nets"][0]
        for name, other in (("as", "ad"), ("ad", "as"), ("ps", "pd"), ("pd", "ps")):
            group[other if flipped else name] += spice_number(params.get(name, "0"))
    if before == 0:
        raise NetlistError("no MOS device found")
    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items())
        lines.append(f"{group['name']} {' '.join(group['nets'])} {item[0]} w={group['w'] * 1e6:.6g}u "
                     f"l={item[1]} ng={group['ng']} as={group['as'] * 1e12:.6g}p "
                     f"ad={group['ad'] * 1e12:.6g}p ps={group['ps'] * 1e6:.6g}u "
                     f"pd={group['pd'] * 1e6:.6g}u {extra}".rstrip())
    return "\n".join(lines) + "\n", before, len(order)


def main(argv):
    if len(argv) != 4 or argv[1] != "merge":
        raise SystemExit("usage: python3 -m milan.netlist merge EXTRACTED OUT")
    text, before, after = merge_fingers(Path(argv[2]).read_text())
    Path(argv[3]).write_text(text)
    print(f"{argv[3]}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    main(sys.argv)
