# ----------------------------------------------------------------------
# extracted.py  stage study netlist from extracted fc_ota and cap_array
# ----------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from arcsize.netlist import render

# ==== wiring allowance =================================================

# Stand in for the wiring of the stage layout, which is not drawn yet. Plain
# capacitors to VSS serve because this netlist is a study netlist: it is
# simulated with signoff sim and never signed off.
SUMMING_FF = 20               # SUMP, SUMN
OUTPUT_FF  = 30               # VOUTP, VOUTN
PLATE_FF   = 30               # C1P, C2P, C1N, C2N
GROUND     = "VSS"
ALLOWANCE  = (
    ("SUMP",  SUMMING_FF),
    ("SUMN",  SUMMING_FF),
    ("VOUTP", OUTPUT_FF),
    ("VOUTN", OUTPUT_FF),
    ("C1P",   PLATE_FF),
    ("C2P",   PLATE_FF),
    ("C1N",   PLATE_FF),
    ("C2N",   PLATE_FF),
)
STAGE     = "residue_stage"


class ComposeError(Exception):
    pass


# ==== subcircuits ======================================================

def joined_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name, source):
    """Ports and body lines of .subckt name; none or two of them fail."""
    lines = joined_lines(text)
    heads = [index for index, line in enumerate(lines)
             if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if len(heads) != 1:
        raise ComposeError(f"{source}: {len(heads)} definitions of .subckt {name}, expected one")
    head = heads[0]
    ends = [index for index in range(head + 1, len(lines))
            if re.match(r"(?i)\.ends(\s|$)", lines[index])]
    if not ends:
        raise ComposeError(f"{source}: .subckt {name} has no .ends")
    words = lines[head].split()[2:]
    ports = [word for word in words if "=" not in word]
    return ports, lines[head + 1:ends[0]]


def nets(body):
    """Node names of the body's element lines, upper case."""
    found = set()
    for line in body:
        if not line or line[0] in "*.":
            continue
        words = [word for word in line.split() if "=" not in word]
        found.update(word.upper() for word in words[1:-1])
    return found


# ==== composition ======================================================

def with_allowance(text, source=STAGE):
    """residue_stage text with the allowance capacitors before its .ends."""
    ports, body = subcircuit(text, STAGE, source)
    known = nets(body) | {port.upper() for port in ports}
    missing = [net for net, _ in ALLOWANCE + ((GROUND, 0),) if net.upper() not in known]
    if missing:
        raise ComposeError(f"{source}: nets of the wiring allowance not in {STAGE}: "
                           f"{', '.join(missing)}")
    lines = ["* ==== wiring allowance, study netlist only =========================="]
    lines += [f"CWIRE_{net} {net} {GROUND} {value}f" for net, value in ALLOWANCE]
    pattern = re.compile(rf"(?im)^\.ends(\s+{STAGE})?\s*$")
    ends = list(pattern.finditer(text))
    if len(ends) != 1:
        raise ComposeError(f"{source}: {len(ends)} lines close {STAGE}, expected one")
    at = ends[0].start()
    return text[:at] + "\n".join(lines) + "\n" + text[at:]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ComposeError(f"{path}: netlist not found")
    return path.read_text()


def compose(schematics, extracted, outdir, cells=render.CELLS, drawn=render.DRAWN):
    """Write one CELL.spice a cell into outdir; the drawn cells extracted."""
    schematics, extracted, outdir = Path(schematics), Path(extracted), Path(outdir)
    texts = {}
    for cell in cells:
        schematic = read(schematics / f"{cell}.spice")
        if cell not in drawn:
            texts[cell] = schematic
            continue
        source = extracted / f"{cell}.spice"
        text = read(source)
        if text == schematic:
            raise ComposeError(f"{source}: the same text as the schematic, not an extraction")
        wanted, _ = subcircuit(schematic, cell, schematics / f"{cell}.spice")
        ports, body = subcircuit(text, cell, source)
        if [port.upper() for port in ports] != [port.upper() for port in wanted]:
            raise ComposeError(f"{source}: ports {' '.join(ports)} against the schematic's "
                               f"{' '.join(wanted)}")
        if not any(line and line[0] in "XxMm" for line in body):
            raise ComposeError(f"{source}: .subckt {cell} holds no device")
        texts[cell] = text
    if STAGE not in texts:
        raise ComposeError(f"{STAGE} is not among the cells")
    texts[STAGE] = with_allowance(texts[STAGE], schematics / f"{STAGE}.spice")
    outdir.mkdir(parents=True, exist_ok=True)
    for stale in outdir.glob("*.spice"):
        stale.unlink()
    written = []
    for cell, text in texts.items():
        path = outdir / f"{cell}.spice"
        path.write_text(text)
        written.append(path)
    return written


# ==== command line =====================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arcsize.netlist.extracted")
    parser.add_argument("--schematics", required=True)
    parser.add_argument("--extracted", required=True, help="folder of the extracted netlists")
    parser.add_argument("--outdir", default="build/stage_extracted")
    arguments = parser.parse_args(argv)
    try:
        for path in compose(arguments.schematics, arguments.extracted, arguments.outdir):
            print(f"wrote {path}")
    except ComposeError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
