"""Writes benches/wire_loads.spice from Magic's extraction of vesal_core.

Usage: wire_loads.py EXTRACTED.spice OUT.spice
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

# Each subcircuit: its ports, as (port, extracted net), and the pairs that
# stay couplings. Everything else a net touches is lumped to VSS, once for
# each net, so a coupling between two blocks loads both of its nets.
BLOCKS = {
    "vesal_ota_wires": {
        "ports": [("OUTP", "OUTP"), ("OUTN", "OUTN"), ("O1P", "xota_o1p"), ("O1N", "xota_o1n"),
                  ("TAIL", "xota_tail"), ("CMC", "cmc"), ("ZP", "xota_zp"), ("ZN", "xota_zn")],
        "pairs": [("OUTP", "OUTN"), ("O1N", "ZP"), ("O1P", "ZN")],
        "notes": {("O1N", "ZP"): "Miller capacitors' plates"},
    },
    "vesal_cmfb_wires": {
        "ports": [("OUTP", "OUTP"), ("OUTN", "OUTN"), ("CMC", "cmc"), ("VB", "xcmfb_vb"),
                  ("RPC", "xcmfb_rpc"), ("RNC", "xcmfb_rnc"), ("RPO", "xcmfb_rpo"), ("RNO", "xcmfb_rno")],
        "pairs": [("OUTP", "CMC"), ("OUTN", "CMC"), ("RPO", "RPC"), ("RNO", "RNC")],
        "notes": {("OUTP", "CMC"): "sense and refresh capacitors' plates"},
        # OUTP and OUTN already carry their load in vesal_ota_wires
        "no_ground": ["OUTP", "OUTN", "CMC"],
    },
    "vesal_switches_wires": {
        "ports": [("XP", "xsw_xp"), ("XN", "xsw_xn"), ("GP", "gp"), ("GN", "gn"), ("FP", "xsw_fp"),
                  ("FN", "xsw_fn"), ("KP", "xsw_kp"), ("KN", "xsw_kn"), ("LP", "xsw_lp"), ("LN", "xsw_ln")],
        "pairs": [("XP", "XN"), ("GP", "GN"), ("GP", "XP"), ("GN", "XN"), ("XP", "FP"), ("XN", "FN"),
                  ("KP", "LP"), ("KN", "LN")],
        "notes": {("GP", "XP"): "Cin, Cf and CL plates"},
    },
}

PHASES = ["P1", "P1B", "P1E", "P1EB", "P2", "P2B"]
SUPPLIES = {"VDD", "VSS"}
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$")
CAPACITOR = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)$")
PASSIVE = re.compile(r"^X\S+\s+\S+\s+\S+\s+(\S+\s+)?sky130_fd_pr__(cap_mim_m3_1|res_high_po\w*)\s")


class ExtractionError(Exception):
    pass


def read_extraction(path):
    """Couplings as {(a, b): farads} with a < b, and MOS lines as tuples."""
    text = Path(path).read_text()
    lines = [line.strip() for line in text.splitlines()]
    if not any(line.startswith(".subckt vesal_core ") for line in lines) or ".ends vesal_core" not in lines:
        raise ExtractionError(f"{path}: no complete vesal_core subcircuit")
    couplings = defaultdict(float)
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith(("*", ".subckt", ".ends")):
            continue
        if line.startswith("C"):
            match = CAPACITOR.match(line)
            if not match:
                raise ExtractionError(f"{path}:{number}: unreadable capacitor: {line}")
            a, b = sorted((match.group(2), match.group(3)))
            couplings[(a, b)] += float(match.group(4))
        elif line.startswith("X"):
            match = MOS.match(line)
            if match:
                devices.append(match.groups()[1:])
            elif not PASSIVE.match(line):
                raise ExtractionError(f"{path}:{number}: unknown device: {line}")
        else:
            raise ExtractionError(f"{path}:{number}: unknown line: {line}")
    return couplings, devices


def femto(farads):
    return f"{farads * 1e15:.1f}f"


def kept_pairs():
    """Net pairs that some block keeps as a coupling, so no net lumps them."""
    kept = set()
    for block in BLOCKS.values():
        port_of = dict(block["ports"])
        kept |= {tuple(sorted((port_of[a], port_of[b]))) for a, b in block["pairs"]}
    return kept


def block_lines(name, block, couplings, nets):
    port_of = dict(block["ports"])
    for port, net in block["ports"]:
        if net not in nets:
            raise ExtractionError(f"{name}: net {net} of port {port} is not in the extraction")
    kept = kept_pairs()
    lines = [f".subckt {name} {' '.join(port for port, _ in block['ports'])} VSS"]
    count = 0
    for port, net in block["ports"]:
        if port in block.get("no_ground", []):
            continue
        ground = sum(value for (a, b), value in couplings.items()
                     if net in (a, b) and (a, b) not in kept and a != b)
        count += 1
        lines.append(f"C{count} {port} VSS {femto(ground)}")
    for a, b in block["pairs"]:
        if (a, b) in block.get("notes", {}):
            lines.append(f"* {block['notes'][(a, b)]}")
        count += 1
        lines.append(f"C{count} {a} {b} {femto(couplings.get(tuple(sorted((port_of[a], port_of[b]))), 0.0))}")
    lines.append(f".ends {name}")
    return lines


def phase_lines(couplings, devices, nets):
    for net in PHASES:
        if net not in nets:
            raise ExtractionError(f"vesal_phase_loads: phase net {net} is not in the extraction")
    lines = [f".subckt vesal_phase_loads {' '.join(PHASES)} VCM VDD VSS", "* wiring"]
    count = 0
    for net in PHASES:
        ground = sum(value for (a, b), value in couplings.items()
                     if net in (a, b) and a != b and not ({a, b} - {net}) <= set(PHASES))
        count += 1
        lines.append(f"C{count} {net} VSS {femto(ground)}")
    for index, a in enumerate(PHASES):
        for b in PHASES[index + 1:]:
            value = couplings.get(tuple(sorted((a, b))), 0.0)
            if value > 0:
                count += 1
                lines.append(f"C{count} {a} {b} {femto(value)}")
    lines.append("* the core's switch transistors, channels on VCM")
    count = 0
    for drain, gate, source, body, model, sizes in devices:
        if gate not in PHASES:
            continue
        count += 1
        drain = drain if drain in SUPPLIES else "VCM"
        source = source if source in SUPPLIES else "VCM"
        body = "VDD" if "pfet" in model else "VSS"
        lines.append(f"XM{count} {drain} {gate} {source} {body} {model} {sizes}")
    if count == 0:
        raise ExtractionError("vesal_phase_loads: no transistor has a phase net on its gate")
    lines.append(".ends vesal_phase_loads")
    return lines


def write(extracted, out):
    couplings, devices = read_extraction(extracted)
    nets = {net for pair in couplings for net in pair}
    nets |= {net for device in devices for net in device[:4]}
    lines = [
        "* Wire loads of the drawn core, for the benches that run its blocks on the schematic",
        "* Generated by scripts/wire_loads.py from Magic's extraction of vesal_core (make",
        "* wire-loads); edit the generator, not this file. Each net's own line lumps its",
        "* coupling to every net outside the listed pairs onto VSS. Benches attach them by",
        "* hierarchical node name, for example",
        "* XOTAW OUTP OUTN XOTA.O1P XOTA.O1N XOTA.TAIL CMC XOTA.ZP XOTA.ZN 0 vesal_ota_wires",
        "",
    ]
    for name, block in BLOCKS.items():
        lines += block_lines(name, block, couplings, nets) + [""]
    lines += ["* Load of the core on the phase lines: the wiring and the switch gates"]
    lines += phase_lines(couplings, devices, nets)
    temporary = Path(str(out) + ".part")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(out)


def main(argv):
    if len(argv) != 3:
        print("usage: wire_loads.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        write(argv[1], argv[2])
    except (OSError, ExtractionError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
