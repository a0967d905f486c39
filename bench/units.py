import re

DEVICE = re.compile(r"^(N\S*)(\s+.*?)\bnfin=(\d+)(.*)$", re.IGNORECASE)


def split_units(text, subcircuits, offsets=None):
    """The netlist with every device of the named subcircuits built of 1-fin units.

    offsets, an iterator of volts, gives each unit its own delvtrand; without it the units are equal,
    so the unit view must match the merged one.
    """
    wanted = {name.lower() for name in subcircuits}
    lines, inside, seen = [], None, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ValueError(f"subcircuit without a name: {line!r}")
            inside = words[1].lower() if words[1].lower() in wanted else None
            if inside:
                seen.add(inside)
        elif words and words[0].lower().startswith(".ends"):
            inside = None
        elif inside and words and words[0][0] in "Nn":
            match = DEVICE.match(line)
            if not match:
                raise ValueError(f"device without nfin in {inside}: {line!r}")
            name, body, fins, rest = match.group(1), match.group(2), int(match.group(3)), match.group(4)
            if fins < 1:
                raise ValueError(f"device with {fins} fins in {inside}: {line!r}")
            for unit in range(fins):
                extra = "" if offsets is None else f" delvtrand={next(offsets):.6f}"
                lines.append(f"{name}_{unit}{body}nfin=1{rest}{extra}")
            continue
        lines.append(line)
    missing = wanted - seen
    if missing:
        raise ValueError("subcircuits not found: " + ", ".join(sorted(missing)))
    return "\n".join(lines) + "\n"


def device_count(text, subcircuit):
    """Device lines inside one subcircuit definition."""
    count, inside = 0, False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subcircuit.lower()
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "Nn":
            count += 1
    return count
