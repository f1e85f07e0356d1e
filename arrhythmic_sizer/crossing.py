"""The tone bench at ss transistors with low res and cap at 125 C, a crossing of the
specification's ranges that no corner of the sign-off holds (passives against transistors).
The sign-off runs it as a command at ss_hot, and the low models take the place of the high ones.
"""

import os
import sys
from pathlib import Path

from . import bench, harmonics, spice

DECK = Path("bench") / "tone.sp"

# the corner that the sign-off runs the bench at, and the models that the crossing takes
# there in place of the corner's own
CROSSINGS = {"ss_hot": {"res": ("high", "low"), "cap": ("high", "low")}}

# the model files that name a resistor or capacitor corner, each of which must be swapped
MODEL_FILES = ("parameters_res_{res}.spice", "parameters_cap_{cap}.spice",
               "res_{res}__cap_{cap}.spice", "res_{res}__cap_{cap}__lin.spice")


class CrossingError(RuntimeError):
    pass


def crossed_header(text, swap):
    """The header with each resistor and capacitor model file of the corner swapped for the
    crossing's, or an error where one of them is missing."""
    (res_old, res_new), (cap_old, cap_new) = swap["res"], swap["cap"]
    lines = text.splitlines()
    for name in MODEL_FILES:
        old = "/" + name.format(res=res_old, cap=cap_old)
        new = "/" + name.format(res=res_new, cap=cap_new)
        found = [k for k, line in enumerate(lines)
                 if line.lower().startswith(".include") and line.rstrip().endswith(old)]
        if len(found) != 1:
            raise CrossingError(f"the header has {len(found)} includes of {old[1:]}, expected one")
        k = found[0]
        lines[k] = lines[k].rstrip()[:-len(old)] + new
        path = Path(lines[k].split(None, 1)[1].strip())
        if not path.is_file():
            raise CrossingError(f"the crossing's model file {path} is missing")
    return "\n".join(lines) + "\n"


def crossing_deck(deck, header, netlist):
    """The tone deck with the crossed header and the extracted netlist after its title line,
    where the sign-off puts its own; the header's parameters give the deck's {vdd} and
    {vddd}."""
    if "\n" not in deck.strip():
        raise CrossingError("the tone deck has no line after its title")
    title, rest = deck.split("\n", 1)
    return "\n".join([title, header.rstrip(), f".include {netlist}", rest])


def run(root=Path("."), environ=os.environ):
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise CrossingError(f"{', '.join(missing)} must be set")
    corner = environ["SIGNOFF_CORNER"]
    if corner not in CROSSINGS:
        raise CrossingError(f"no crossing is run at corner {corner}")
    try:
        header = Path(environ["SIGNOFF_HEADER"]).read_text()
        deck = (Path(root) / DECK).read_text()
    except OSError as error:
        raise CrossingError(f"the bench's inputs: {error}") from None
    netlist = Path(environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise CrossingError(f"the extracted netlist {netlist} is missing")
    folder = Path(environ["SIGNOFF_DIR"])
    text = crossing_deck(deck, crossed_header(header, CROSSINGS[corner]), netlist)
    spice.run(text, folder, "run")
    return bench.tone_post(root, environ)


def main():
    try:
        figures = run()
    except (CrossingError, bench.BenchError, harmonics.HarmonicsError, spice.SimulationError,
            ValueError) as error:
        sys.exit(f"tone crossing: {error}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
