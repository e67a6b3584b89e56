import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


def value(word):
    match = NUMBER.match(word.strip())
    if not match:
        raise NetlistError(f"{word!r} is not a number")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            if inside or ports is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return ports, body


def without_subckt(text, name):
    kept, inside, found = [], False, False
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            inside, found = True, True
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif not inside:
            kept.append(raw)
    if not found:
        raise NetlistError(f"no subcircuit {name}")
    return "\n".join(kept) + "\n"


def capacitors(body):
    found = []
    for line in body:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line {line!r} is cut short")
        found.append((words[1], words[2], value(words[3])))
    return found


def element(body, name):
    for line in body:
        words = line.split()
        if words[0].lower() == name.lower():
            return words[1:3], value(words[3])
    raise NetlistError(f"no element {name}")


def params(body, names):
    # the first definition of a name wins
    found = {}
    for line in body:
        if line.lower().startswith(".param"):
            for name, word in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line):
                found.setdefault(name.lower(), word)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise NetlistError(f"no .param {', '.join(missing)}")
    return {name: value(found[name.lower()]) for name in names}
