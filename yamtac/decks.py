"""Plain ngspice decks that the command benches write, run and read."""

import os
import re
import subprocess


class BenchError(RuntimeError):
    pass


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError(f"no .subckt {name} in the netlist")
    return match[0]


def absolute_includes(text, folder):
    """Text whose relative .include lines name their files from folder, and how many there were."""
    def absolute(match):
        return f".include {(folder / match[1]).resolve()}"
    return re.subn(r"(?im)^\.include\s+['\"]?([^'\"\s/][^'\"\s]*).*$", absolute, text)


def deck_body(path, substitutions=()):
    """A bench deck without its title, .end or supply parameter, with project includes made absolute."""
    # The deck's own supply parameter would override the corner's, as signoff drops it too.
    lines = path.read_text().split("\n")[1:]
    text = "\n".join(line for line in lines
                     if line.strip().lower() != ".end" and not re.match(r"(?i)\s*\.param\s+vdd\s*=", line))
    text, _ = absolute_includes(text, path.parent)
    for old, new in substitutions:
        if not re.search(old, text):
            raise BenchError(f"{path.name}: nothing matches {old!r}")
        text = re.sub(old, new, text)
    return text


def run(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[0] if bad else 'exit ' + str(done.returncode)}; see {log}")
    return text


def value(text, name):
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"{name} was not printed")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None
