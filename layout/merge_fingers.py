import re
import sys
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)
CARDS = (".subckt", ".ends", ".global", ".end")
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m\d_\d")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+")
JUNCTIONS = ("ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult", "mf")


class NetlistError(Exception):
    pass


def number(text, where):
    found = NUMBER.fullmatch(text)
    if not found:
        raise NetlistError(f"{where}: cannot read the number '{text}'")
    return float(found[1]) * SCALES[(found[2] or "").lower()]


def logical_lines(text, source):
    lines = []
    for count, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{count}: continuation with no line before it")
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([f"{source}:{count}", raw.rstrip()])
    return lines


def instance(words, where):
    """The nodes, model and parameters of an X line."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if any("=" not in word for word in words[split:]):
        raise NetlistError(f"{where}: a bare word among the parameters")
    if split < 3:
        raise NetlistError(f"{where}: an instance needs nodes and a model")
    values = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        if not key or not value or key.lower() in values:
            raise NetlistError(f"{where}: cannot read the parameter '{word}'")
        values[key.lower()] = value
    return words[1:split - 1], words[split - 1].lower(), values


def require(values, keys, where):
    missing = [key for key in keys if key not in values]
    if missing:
        raise NetlistError(f"{where}: the device has no {', '.join(missing)}")
    return {key: number(values[key], where) for key in keys}


def parse(text, source="netlist"):
    """Cards and comments stay as text; devices become dictionaries in their original order."""
    items = []
    for where, line in logical_lines(text, source):
        words = line.split()
        if not words or words[0].startswith("*"):
            items.append(line)
            continue
        letter = words[0][0].upper()
        if words[0].startswith("."):
            if words[0].lower() not in CARDS:
                raise NetlistError(f"{where}: unexpected card {words[0]}")
            items.append(line)
        elif letter in "CR":
            if len(words) != 4:
                raise NetlistError(f"{where}: a wire element needs two nodes and a value")
            number(words[3], where)
            items.append(line)
        elif letter == "X":
            nodes, model, values = instance(words, where)
            if any(key in values for key in MULTIPLIERS):
                raise NetlistError(f"{where}: the device is already multiplied")
            if MOS.fullmatch(model) and len(nodes) == 4:
                sizes = require(values, ("w", "l", *JUNCTIONS), where)
                items.append({"kind": "mos", "name": words[0], "nodes": nodes, "model": model, "values": values, "sizes": sizes, "line": line})
            elif MIM.fullmatch(model) and len(nodes) == 2:
                require(values, ("w", "l"), where)
                items.append({"kind": "mim", "name": words[0], "nodes": nodes, "model": model, "values": values, "line": line})
            elif RESISTOR.fullmatch(model) and len(nodes) == 3:
                require(values, ("l",), where)
                items.append(line)
            else:
                raise NetlistError(f"{where}: unknown element {model} with {len(nodes)} nodes")
        else:
            raise NetlistError(f"{where}: unknown element {words[0]}")
    return items


def group_key(device):
    """Fingers that are the same device in parallel share this key, with drain and source in a fixed order."""
    drain, gate, source, bulk = device["nodes"]
    swapped = source < drain
    pair = (source, drain) if swapped else (drain, source)
    sizes = device["sizes"]
    drain_perimeter, source_perimeter = (sizes["ps"], sizes["pd"]) if swapped else (sizes["pd"], sizes["ps"])
    others = tuple(sorted((key, value) for key, value in device["values"].items() if key not in (*JUNCTIONS, "w", "l")))
    # BSIM4 clamps a perimeter shorter than the gate edge at zero, so such a finger is merged only with others like it.
    clamped = (drain_perimeter < sizes["w"], source_perimeter < sizes["w"])
    return ("mos", device["model"], sizes["w"], sizes["l"], gate, bulk, pair, others, clamped), swapped


def merged_mos(devices):
    first = devices[0]
    _, first_swapped = group_key(first)
    totals = dict.fromkeys(JUNCTIONS, 0.0)
    for device in devices:
        sizes = device["sizes"]
        _, swapped = group_key(device)
        if swapped != first_swapped:
            sizes = {"ad": sizes["as"], "as": sizes["ad"], "pd": sizes["ps"], "ps": sizes["pd"]}
        for key in JUNCTIONS:
            totals[key] += sizes[key]
    count = len(devices)
    values = dict(first["values"])
    values |= {key: f"{total / count:.10g}" for key, total in totals.items()}
    values |= {"m": str(count), "mult": str(count)}  # mult keeps the mismatch sigma of N independent fingers
    words = [first["name"], *first["nodes"], first["model"], *(f"{key}={value}" for key, value in values.items())]
    return " ".join(words)


def merged_mim(devices):
    first, count = devices[0], len(devices)
    values = dict(first["values"]) | {"m": str(count), "mf": str(count)}  # mf keeps the mismatch sigma of N units
    return " ".join([first["name"], *first["nodes"], first["model"], *(f"{key}={value}" for key, value in values.items())])


def merge(items):
    groups, order = {}, []
    for item in items:
        if isinstance(item, str):
            order.append(item)
            continue
        if item["kind"] == "mos":
            key = group_key(item)[0]
        else:
            key = ("mim", item["model"], *item["nodes"], tuple(sorted(item["values"].items())))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(item)

    lines = []
    for entry in order:
        if isinstance(entry, str):
            lines.append(entry)
        elif len(groups[entry]) == 1:
            lines.append(groups[entry][0]["line"])
        elif entry[0] == "mos":
            lines.append(merged_mos(groups[entry]))
        else:
            lines.append(merged_mim(groups[entry]))
    return lines


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = map(Path, arguments)
    try:
        items = parse(source.read_text(), str(source))
    except NetlistError as error:
        sys.exit(f"merge_fingers: {error}")
    lines = merge(items)
    before = sum(1 for item in items if isinstance(item, dict))
    after = len(lines) - sum(1 for item in items if isinstance(item, str))
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* generated by layout/merge_fingers.py from {source}: parallel fingers and MIM units merged with m"
    target.write_text("\n".join([header, *lines, ""]))
    print(f"wrote {target}: {before} MOS and MIM instances merged into {after}")


if __name__ == "__main__":
    main(sys.argv[1:])
