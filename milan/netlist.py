"""Netlist edits that a bench needs: the OTA with its common-mode loop opened."""
import re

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
