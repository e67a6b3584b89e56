import re

FIGURE = re.compile(r"^([a-z0-9_]+) = (.*)$")


def printed(text):
    # every "name = value" line that a deck printed, its value as text
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2).strip()
    return found
