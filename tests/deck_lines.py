# ----------------------------------------------------------------------------
# deck_lines.py  Element lines of a bench deck, for the deck tests
# ----------------------------------------------------------------------------

import re


def netlist(text):
    """The element lines ahead of the control section, continuations joined, each as a list of words."""
    text = re.sub(r"\n\+", " ", text.split(".control")[0])
    lines = text.split("\n")[1:]
    return [line.split() for line in lines if line.strip() and line[0] not in "*."]


def instances(text, cell, ports):
    """{copy: {port: net}} of every instance of CELL, by the port order PORTS."""
    found = {}
    for words in netlist(text):
        if words[0][0].upper() == "X":
            assert words[-1] == cell and len(words) == len(ports) + 2, " ".join(words)
            found[words[0][1:].lower()] = dict(zip(ports, words[1:-1]))
    return found


def elements(text, kinds=None):
    """{name in lower case: words after the name} of every element, or of those whose letter is in KINDS."""
    return {words[0].lower(): words[1:] for words in netlist(text) if kinds is None or words[0][0].upper() in kinds}
