import os
import re
import subprocess
import sys
from pathlib import Path

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)\b")
TOP = "pacmix_decoder"


class DecoderSpiceError(Exception):
    """A kit cell or a netlist line that cannot be declared or checked."""


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DecoderSpiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.exists():
        raise DecoderSpiceError(f"{path} is missing")
    return path


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text):
    """{subcircuit: [ports in order]} from SPICE text."""
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    return ports


def cells_used(verilog):
    return sorted(set(CELL.findall(verilog)))


def declarations(cells, kit):
    """Verilog modules for the cells, ports in the kit's SPICE order: Yosys write_spice connects by
    position, and the kit's Verilog orders them otherwise (dfrtp_1: Q first). Supplies are inputs; the
    signal pins are inout, since only their order reaches write_spice."""
    lines = []
    for cell in cells:
        if cell not in kit:
            raise DecoderSpiceError(f"{cell} is not a subcircuit of the kit's SPICE")
        ports = kit[cell]
        odd = [p for p in ports if p.upper().startswith(("VPWR", "VGND", "KAPWR")) and p not in SUPPLIES]
        if odd:
            raise DecoderSpiceError(f"{cell} has supply pins {' '.join(odd)} beyond {' '.join(SUPPLIES)}")
        lines.append(f"module {cell} ({', '.join(ports)});")
        for port in ports:
            lines.append(f"  {'input' if port in SUPPLIES else 'inout'} {port};")
        lines.append("endmodule")
    return "\n".join(lines) + "\n"


def yosys_script(cells, kit, declared, netlist, out):
    """Read the declarations as modules (not boxes, so `add -global_input` reaches them), tie each
    supply pin of the cells that have it to a new port of the top, then box the cells again."""
    lines = [f"read_verilog -noblackbox {declared}", f"read_verilog {netlist}", f"hierarchy -top {TOP}"]
    for supply in SUPPLIES:
        having = [cell for cell in cells if supply in kit[cell]]
        lines.append(f"add -global_input {supply} 1 {TOP} {' '.join(having)}")
    lines += [f"setattr -mod -set blackbox 1 {' '.join(cells)}", f"setattr -mod -unset top {TOP}",
              f"write_spice -neg VGND -pos VPWR {out}"]
    return "\n".join(lines) + "\n"


def check(spice, kit):
    """Every instance has its kit cell's port count, and its supply pins on the supply nets; the
    subcircuit ends with the four supplies. Returns the number of instances."""
    count, top = 0, None
    for line in logical_lines(spice):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            top = words
            continue
        if words[0][0] in "Xx":
            cell, nodes = words[-1], words[1:-1]
            if cell not in kit:
                raise DecoderSpiceError(f"instance {words[0]} of {cell}, which the kit does not have")
            if len(nodes) != len(kit[cell]):
                raise DecoderSpiceError(f"instance {words[0]} of {cell} has {len(nodes)} nodes for the kit's "
                                        f"{len(kit[cell])} ports")
            for port, node in zip(kit[cell], nodes):
                if port in SUPPLIES and node != port:
                    raise DecoderSpiceError(f"instance {words[0]} of {cell} has {port} on {node}")
                if port not in SUPPLIES and node in SUPPLIES and port not in ("HI", "LO"):
                    raise DecoderSpiceError(f"instance {words[0]} of {cell} has signal pin {port} on {node}")
            count += 1
        elif words[0][0] in "Vv" and len(words) == 5 and words[3].upper() == "DC" and float(words[4]) == 0:
            continue
        elif words[0].upper() != ".ENDS":
            raise DecoderSpiceError(f"unexpected line in the decoder's SPICE: {line[:80]!r}")
    if top is None or top[1] != TOP:
        raise DecoderSpiceError(f"no subcircuit {TOP}")
    if tuple(top[-4:]) != SUPPLIES:
        raise DecoderSpiceError(f"{TOP} does not end with {' '.join(SUPPLIES)}: {' '.join(top[2:])}")
    if count == 0:
        raise DecoderSpiceError(f"{TOP} holds no cell")
    return count


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m pacmix.decoder_spice GATE_NETLIST.v OUT.spice")
    netlist, out = Path(argv[1]), Path(argv[2])
    try:
        kit = subckt_ports(kit_spice().read_text())
        cells = cells_used(netlist.read_text())
        if not cells:
            raise DecoderSpiceError(f"{netlist} uses no sky130_fd_sc_hd cell")
        declared = out.with_name("kit_cells.v")
        declared.write_text(declarations(cells, kit))
        script = out.with_name("write_spice.ys")
        script.write_text(yosys_script(cells, kit, declared, netlist, out))
        log = out.with_name("write_spice.log")
        done = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], env={**os.environ, "TMPDIR": "/tmp"})
        if done.returncode != 0 or not out.exists():
            raise DecoderSpiceError(f"yosys failed (see {log})")
        count = check(out.read_text(), kit)
    except (OSError, DecoderSpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        if out.exists():
            out.unlink()
        return 1
    print(f"{out}: {TOP} with {count} kit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
