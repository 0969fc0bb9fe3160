"""Threshold mismatch for the fixed-seed runs: a delvtrand on every FinFET, drawn per instance."""

import re

DEVICE = re.compile(r"^(\s*n\S*\s.*?\bnfin\s*=\s*)(\{[^}]*\}|\S+)(.*)$", re.I)
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*\S+\s*$", re.I | re.M)


def netlist(text, sigma):
    """Every device line given delvtrand = sigma/sqrt(nfin) times a standard normal draw.

    The draw is an instance-parameter expression, so ngspice evaluates it again for each
    instance of a subcircuit, from the seed of the deck's first .option seed.
    """
    if not sigma > 0:
        raise ValueError(f"mismatch sigma must be positive, not {sigma}")
    lines = []
    count = 0
    for line in text.split("\n"):
        found = DEVICE.match(line)
        if found and "delvtrand" not in line.lower():
            head, fins, tail = found.groups()
            fins_expression = fins.strip("{}")
            comment = ""
            if "$" in tail:
                tail, comment = tail.split("$", 1)
                comment = " $" + comment
            line = f"{head}{fins}{tail.rstrip()} delvtrand={{agauss(0, {sigma}/sqrt({fins_expression}), 1)}}{comment}"
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError("the netlist holds no FinFET with an nfin")
    return "\n".join(lines)


def header(text, seed):
    """A corner header whose random draws follow seed; ngspice keeps the first .option seed it reads."""
    if int(seed) < 1:
        raise ValueError(f"seeds count from 1, not {seed}")
    return f".option seed={int(seed)}\n" + SEED.sub("", text)
