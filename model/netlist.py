import re

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)
TOKEN = re.compile(r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?[a-z]*|[a-z_]\w*|[-+*/()]", re.I)
VALUE = re.compile(r"\{[^}]*\}|'[^']*'|\S+")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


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


def element(body, name, scope=None):
    for line in body:
        words = line.split(None, 3)
        if words[0].lower() == name.lower():
            if len(words) < 4:
                raise NetlistError(f"element {name} has no value")
            return words[1:3], (scope or Scope({})).evaluate(VALUE.match(words[3])[0])
    raise NetlistError(f"no element {name}")


def instance(body, cell):
    found = [line.split() for line in body if line[0].lower() == "x"
             and [word for word in line.split() if "=" not in word][-1].lower() == cell.lower()]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances of {cell}, one needed")
    return [word for word in found[0][1:] if "=" not in word][:-1]


def definitions(lines):
    # the last definition of a name wins, as in ngspice
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, text in ASSIGNMENT.findall(line[len(".param"):]):
                found[name.lower()] = text
    return found


def top_params(text):
    inside, lines = False, []
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif not inside:
            lines.append(line)
    return definitions(lines)


def params(body, names, outer=None):
    scope = Scope(definitions(body), outer)
    missing = [name for name in names if name.lower() not in scope.expressions]
    if missing:
        raise NetlistError(f"no .param {', '.join(missing)}")
    return {name: scope.value(name) for name in names}


class Scope:
    def __init__(self, expressions, outer=None):
        self.expressions = {name.lower(): text for name, text in expressions.items()}
        self.outer = outer
        self.values, self.busy = {}, set()

    def value(self, name):
        key = name.lower()
        if key in self.values:
            return self.values[key]
        if key not in self.expressions:
            if self.outer is None:
                raise NetlistError(f"parameter {name} is not defined")
            return self.outer.value(name)
        if key in self.busy:
            raise NetlistError(f"parameter {name} is defined through itself")
        self.busy.add(key)
        self.values[key] = self.evaluate(self.expressions[key])
        self.busy.discard(key)
        return self.values[key]

    def evaluate(self, text):
        inner = text.strip().strip("{}'")
        tokens = TOKEN.findall(inner)
        if "".join(tokens) != re.sub(r"\s", "", inner):
            raise NetlistError(f"{text!r} is not an expression of numbers and parameters")
        result, rest = self._sum(tokens)
        if rest:
            raise NetlistError(f"{text!r} does not end where its expression does")
        return result

    def _sum(self, tokens):
        result, tokens = self._product(tokens)
        while tokens and tokens[0] in ("+", "-"):
            operator = tokens[0]
            term, tokens = self._product(tokens[1:])
            result = result + term if operator == "+" else result - term
        return result, tokens

    def _product(self, tokens):
        result, tokens = self._factor(tokens)
        while tokens and tokens[0] in ("*", "/"):
            operator = tokens[0]
            factor, tokens = self._factor(tokens[1:])
            if operator == "/" and factor == 0:
                raise NetlistError("an expression divides by zero")
            result = result * factor if operator == "*" else result / factor
        return result, tokens

    def _factor(self, tokens):
        if not tokens:
            raise NetlistError("an expression ends too early")
        token, tokens = tokens[0], tokens[1:]
        if token in ("+", "-"):
            number, tokens = self._factor(tokens)
            return (number if token == "+" else -number), tokens
        if token == "(":
            number, tokens = self._sum(tokens)
            if not tokens or tokens[0] != ")":
                raise NetlistError("an expression has an open bracket")
            return number, tokens[1:]
        if token[0].isdigit() or token[0] == ".":
            return value(token), tokens
        if token[0].isalpha() or token[0] == "_":
            return self.value(token), tokens
        raise NetlistError(f"{token!r} has no place in an expression")
