"""Kit cells from the PDK's schematic netlists, for decks that can't take the extracted views."""

import os
import re
from pathlib import Path

NETLISTS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist"
WIRE_LOAD = "0.15f"
SUPPLIES = {"vdd", "vss"}


class KitCellError(RuntimeError):
    pass


def library(cell):
    match = re.search(r"_ASAP7_75t_(R|L|SL)$", cell)
    if not match:
        raise KitCellError(f"{cell} is not an ASAP7 7.5-track cell")
    return match.group(1)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def subckt_block(text, cell):
    """The lines of .SUBCKT cell up to its .ENDS, the header first."""
    block = None
    for line in joined_lines(text):
        fields = line.split()
        if block is None:
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
                block = [line]
        elif fields and fields[0].lower() == ".ends":
            return block
        else:
            block.append(line)
    raise KitCellError(f"no complete .subckt {cell}")


def ports_of(text, cell):
    """The port order of cell's .subckt line (the extracted view's order, which the decks use)."""
    for line in joined_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [f for f in fields[2:] if "=" not in f]
    raise KitCellError(f"no .subckt {cell}")


def convert(cdl_text, ports, cell):
    """One cell as ngspice lines: BSIM-CMG instances and a wire load on each internal net."""
    block = subckt_block(cdl_text, cell)
    cdl_ports = [f for f in block[0].split()[2:] if "=" not in f]
    if sorted(p.lower() for p in cdl_ports) != sorted(p.lower() for p in ports):
        raise KitCellError(f"{cell}: schematic ports {cdl_ports} differ from {ports}")
    supply = {p.lower(): p for p in ports}
    if not SUPPLIES <= set(supply):
        raise KitCellError(f"{cell} has no VDD and VSS ports")

    lines = [f".subckt {cell} {' '.join(ports)}"]
    internal = []
    for line in block[1:]:
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0][0] not in "Mm" or len(fields) < 6:
            raise KitCellError(f"{cell}: unexpected line {line!r}")
        nets, model = fields[1:5], fields[5]
        settings = dict(f.lower().split("=", 1) for f in fields[6:] if "=" in f)
        if "l" not in settings or "nfin" not in settings:
            raise KitCellError(f"{cell}: {fields[0]} lacks l or nfin")
        # BSIM-CMG takes the fin count; w is the drawn width and has no instance parameter
        lines.append(f"N{fields[0]} {' '.join(nets)} {model} l={settings['l']} nfin={settings['nfin']}")
        for net in nets:
            if net.lower() not in supply and net.lower() not in [n.lower() for n in internal]:
                internal.append(net)
    for net in internal:
        lines.append(f"Cw_{net} {net} {supply['vss']} {{{WIRE_LOAD}*wire}}")
    lines.append(f".ends {cell}")
    return lines


def schematic_cells(cells, netlists=NETLISTS):
    """ngspice lines of every cell, from the kit's .cdl with the .sp view's port order."""
    texts = {}

    def text(name):
        if name not in texts:
            path = Path(netlists) / name
            try:
                texts[name] = path.read_text(errors="replace")
            except OSError as error:
                raise KitCellError(f"cannot read {path} ({error})") from None
        return texts[name]

    lines = []
    for cell in cells:
        kind = library(cell)
        ports = ports_of(text(f"asap7sc7p5t_28_{kind}.sp"), cell)
        lines += [f"* {cell}, schematic"] + convert(text(f"asap7sc7p5t_28_{kind}.cdl"), ports, cell) + [""]
    return lines


def without_cells(text, cells):
    """The netlist text without the .subckt blocks of cells and their extracted PM_ parts."""
    names = {c.lower() for c in cells}
    kept, skipping = [], False
    for line in text.splitlines():
        fields = line.split()
        if not skipping and len(fields) >= 2 and fields[0].lower() == ".subckt":
            name = fields[1].lower()
            if name in names or (name.startswith("pm_") and name[3:].split("%")[0] in names):
                skipping = True
                continue
        if skipping:
            if fields and fields[0].lower() == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise KitCellError("a .subckt of the netlist has no .ends")
    return "\n".join(kept) + "\n"
