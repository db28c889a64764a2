#!/usr/bin/env python3
# ----------------------------------------------------------------------
# merge_parallel.py  Parallel devices of an extracted netlist merged
# ----------------------------------------------------------------------
"""Write an extracted netlist with its exact parallel devices merged.

Magic writes every drawn finger and bank unit as a device of its own, so
the drawn core carries about three times the schematic's device count
into every transistor run. Devices whose lines agree in model, nets and
sizes are one device with m set to their count, which ngspice evaluates
once. A MOS finger drawn with drain and source the other way round is the
same device, so drain and source are put in one order first. A merged
device carries its count as mult (mf for a MIM) as well, because the kit
scales its mismatch by that count, and m alone would give N fingers the
mismatch of one. Devices with every terminal on one net carry no current
and are dropped. Capacitors between the same two nets are summed.
Nothing else is changed.

    merge_parallel.py EXTRACTED OUTPUT
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-z]*)$")

# Model families and the parameter that scales each one's mismatch
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
TWO_TERMINAL = re.compile(r"^sky130_fd_pr__(cap_mim_|res_)")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_")


def area_count(model):
    return "mf" if MIM.match(model) else "mult"


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    number, suffix = match.groups()
    scale = 1.0
    if suffix:
        key = "meg" if suffix.startswith("meg") else suffix[0]
        if key not in SUFFIXES:
            raise NetlistError(f"'{text}' has an unknown scale")
        scale = SUFFIXES[key]
    return float(number) * scale


def logical_lines(text):
    """Lines with continuations joined and comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(tokens, where):
    found = OrderedDict()
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"{where}: '{token}' follows the model and is no parameter")
        name, text = token.split("=", 1)
        found[name.lower()] = text
    return found


def mos_key(nets, params):
    """Nets and sizes with drain and source in one order."""
    drain, gate, source, body = nets
    swapped = dict(params)
    for a, b in (("ad", "as"), ("pd", "ps")):
        if a in params or b in params:
            swapped[a], swapped[b] = params.get(b), params.get(a)
    plain = (drain, gate, source, body, tuple(sorted(params.items())))
    turned = (source, gate, drain, body,
              tuple(sorted((k, v) for k, v in swapped.items() if v is not None)))
    return min(plain, turned)


def merge(text):
    """Merged netlist text and counts of devices before and after."""
    lines = logical_lines(text)
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise NetlistError("the netlist must hold exactly one .subckt with its .ends")

    devices = OrderedDict()
    capacitors = OrderedDict()
    before = 0
    for line in lines[heads[0] + 1:ends[0]]:
        tokens = line.split()
        letter = tokens[0][0].lower()
        where = f"device {tokens[0]}"
        if letter == "c":
            if len(tokens) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value")
            before += 1
            a, b = tokens[1:3]
            if a == b:
                continue
            pair = tuple(sorted((a, b)))
            capacitors[pair] = capacitors.get(pair, 0.0) + value(tokens[3])
        elif letter == "x":
            models = [k for k, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise NetlistError(f"{where}: no kit model, or more than one")
            k = models[0]
            model, nets = tokens[k], tokens[1:k]
            params = parameters(tokens[k + 1:], where)
            count = value(params.pop("m", "1"))
            scale = area_count(model)
            if value(params.pop(scale, str(count))) != count:
                raise NetlistError(f"{where}: m and {scale} differ")
            if count != int(count) or count < 1:
                raise NetlistError(f"{where}: m={count} is not a whole count")
            if MOS.match(model):
                if len(nets) != 4:
                    raise NetlistError(f"{where}: a MOS device needs four nets")
                key = (model, *mos_key(nets, params))
            elif TWO_TERMINAL.match(model):
                if len(nets) not in (2, 3):
                    raise NetlistError(f"{where}: {model} needs two or three nets")
                key = (model, *nets, tuple(sorted(params.items())))
            else:
                raise NetlistError(f"{where}: model {model} is not handled")
            before += int(count)
            if len(set(nets)) == 1:
                continue
            devices[key] = devices.get(key, 0) + int(count)
        else:
            raise NetlistError(f"{where}: element '{tokens[0]}' is not handled")

    out = [lines[heads[0]]]
    for index, (key, count) in enumerate(devices.items()):
        model, *nets, params = key
        sizes = " ".join(f"{k}={v}" for k, v in params)
        multiplier = f" m={count} {area_count(model)}={count}" if count > 1 else ""
        out.append(f"X{index} {' '.join(nets)} {model} {sizes}{multiplier}")
    for index, ((a, b), farads) in enumerate(capacitors.items()):
        out.append(f"C{index} {a} {b} {farads:.6g}")
    out.append(lines[ends[0]])
    return "\n".join(out) + "\n", before, len(devices) + len(capacitors)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_parallel.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, before, after = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* {source.name} with parallel devices merged by layout/merge_parallel.py\n"
              f"* {before} devices and capacitors written as {after}\n")
    target.write_text(header + text)
    print(f"wrote {target} ({before} elements as {after})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
