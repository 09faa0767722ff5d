import re
import sys

# Magic extracts every gate finger as its own transistor. This joins the fingers
# of one device into a single instance with m set, so that a receiver run
# evaluates the comparator's 34 devices rather than 89. The multiplier keeps each
# finger's own terms of the PSP model, which ng would share out over the fingers
# and which moved the upper band edge by 4 %. The junction areas and perimeters
# are the fingers' mean, and capacitors, resistors and every parasitic are copied.
TRANSISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise ValueError(f"unreadable parameter {item}")
        name, value = item.split("=", 1)
        values[name.lower()] = value
    return values


def join(lines):
    devices = {}
    output = []
    for line in lines:
        match = TRANSISTOR.match(line)
        if not match:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "m" in values:
            raise ValueError(f"{name} already has a multiplier")
        number(values["w"])
        number(values["l"])
        ends = tuple(sorted((drain, source)))
        key = (model.lower(), gate, bulk, ends, values["l"], values["w"], values.get("ng", "1"))
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "extra": values}
            output.append(key)
        device = devices[key]
        flipped = drain != device["drain"]
        device["fingers"] += 1
        for side, other in (("d", "s"), ("s", "d")):
            taken = other if flipped else side
            device["a" + side] += number(values["a" + taken])
            device["p" + side] += number(values["p" + taken])

    text = []
    for item in output:
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, bulk, _, length, width, gates = item
        device = devices[item]
        count = device["fingers"]
        extra = " ".join(f"{name}={value}" for name, value in device["extra"].items()
                         if name not in {"w", "l", "ng", "ad", "as", "pd", "ps"})
        line = f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} w={width} l={length}"
        if gates != "1":
            line += f" ng={gates}"
        line += (f" ad={device['ad'] / count * 1e12:.6g}p as={device['as'] / count * 1e12:.6g}p"
                 f" pd={device['pd'] / count * 1e6:.6g}u ps={device['ps'] / count * 1e6:.6g}u")
        if count > 1:
            line += f" m={count}"
        text.append(f"{line} {extra}".rstrip())
    return text


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(TRANSISTOR.match(line) for line in lines):
        raise SystemExit(f"{source} holds no transistor")
    try:
        text = join(lines)
    except ValueError as error:
        raise SystemExit(f"{source}: {error}")
    with open(target, "w") as handle:
        handle.write(f"* Written by layout/fingers.py from {source}, with each device's fingers joined\n")
        handle.write("\n".join(text) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: fingers.py EXTRACTED_NETLIST JOINED_NETLIST")
    main(sys.argv[1], sys.argv[2])
