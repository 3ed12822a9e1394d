"""One way to run ngspice for the command benches: deck in, log and written files out, any fault raised."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAULT = re.compile(r"(?im)^\s*(error|fatal)\b|error:|failed!|simulation\(s\) aborted|timestep too small|"
                   r"singular matrix|no convergence|mismatched|failed to load|no such vector|"
                   r"undefined parameter|unable to open|cannot open|no such command|is not a valid|not available")


class SimulationError(RuntimeError):
    pass


def kit_section(library, name):
    """the dot lines of one section of a kit's .lib file, its nested sections inlined and its includes made absolute"""
    library = Path(library)
    found = re.search(rf"(?ms)^\.lib {name}[ \t]*$(.*?)^\.endl", library.read_text())
    if not found:
        raise SimulationError(f"{library} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from kit_section(library.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {library.parent / words[1]}"
        elif line.startswith("."):
            yield line


def expand(path):
    """deck text with every relative .include inlined, as signoff does for its own decks"""
    path = Path(path)
    lines = []
    for line in path.read_text().split("\n"):
        found = re.match(r"(?i)\s*\.include\s+[\"']?([^\"'\s]+)", line)
        if found and not Path(found[1]).is_absolute():
            lines.append(expand(path.parent / found[1]))
        else:
            lines.append(line)
    return "\n".join(lines)


def link_cosim(text, folder):
    """the deck with its co-simulated model under $ROOT linked into the run folder"""

    # ngspice lowers the case of sim_args, after which Icarus finds no file, so
    # the compiled sequencer is linked into the run folder under a lower-case name
    def link(found):
        target = ROOT / found[2]
        if not target.is_file():
            raise SimulationError(f"{target} is missing (make rtl)")
        place = Path(folder) / target.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'{found[1]}./{place.name}"'

    text, count = re.subn(r'(?i)(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)"', link, text)
    if count == 0:
        raise SimulationError("the deck names no co-simulation model under $ROOT")
    return text


def run(folder, name, text):
    """write NAME.sp, run it in batch mode in FOLDER, and return its log; any fault that ngspice reports raises"""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text()
    if done.returncode != 0:
        raise SimulationError(f"{deck.name}: ngspice exited with {done.returncode}; see {log}")
    if fault := FAULT.search(output):
        line = output[output.rfind("\n", 0, fault.start()) + 1:output.find("\n", fault.end())].strip()
        raise SimulationError(f"{deck.name}: ngspice printed '{line}'; see {log}")
    return output


def bench_deck(path, folder, header, netlist, commands):
    """a whole-circuit bench deck as a command runs it: includes inlined, the co-simulated model linked,
    the corner's header and cells included, and the deck's own control block replaced by the commands"""
    title, *body = link_cosim(expand(path), folder).split("\n")
    kept, in_control = [], False
    for line in body:
        word = line.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
        elif not in_control and word != ".end":
            kept.append(line)
    return "\n".join([title, f".include {header}", f".include {netlist}", *kept,
                      ".control", *commands, ".endc", ".end", ""])
