"""Standard-cell SPICE from a Yosys netlist."""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    """The input cannot be turned into a correct SPICE netlist."""


def log(msg: str) -> None:
    print(f"[stdcell_netlist] {msg}", flush=True)


def default_kit_spice() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and --kit-spice was not given")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_kit_subckts(path: str | os.PathLike) -> dict[str, list[str]]:
    """Map subcircuit name -> port list, from a SPICE file (handles '+' lines)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"kit SPICE not found: {path}")
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subckts: dict[str, list[str]] = {}
    for line in lines:
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            subckts[tok[1]] = ports
    if not subckts:
        raise NetlistError(f"no .subckt found in {path}")
    return subckts


_UNSAFE = re.compile(r"[^A-Za-z0-9_]")


def safe(name: str) -> str:
    """SPICE-safe form of a Verilog name: a[3] -> a_3, a.b -> a_b, \\x -> x."""
    s = name.lstrip("\\").strip()
    s = s.replace("[", "_").replace("]", "")
    s = _UNSAFE.sub("_", s)
    s = re.sub(r"_+", "_", s).strip("_")
    if not s:
        raise NetlistError(f"name {name!r} has no SPICE-safe form")
    return s


def _bit_name(name: str, width: int, i: int, offset: int, upto: bool) -> str:
    if width == 1:
        return safe(name)
    idx = offset + (width - 1 - i if upto else i)
    return f"{safe(name)}_{idx}"


def _need(obj, key, where, typ):
    if not isinstance(obj, dict) or key not in obj:
        raise NetlistError(f"garbled netlist: {where} has no '{key}'")
    val = obj[key]
    if not isinstance(val, typ):
        raise NetlistError(f"garbled netlist: {where}.{key} is {type(val).__name__}, "
                           f"expected {typ.__name__}")
    return val


def _check_bits(bits, where):
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"garbled netlist: {where} has no bits")
    for b in bits:
        if isinstance(b, bool) or not isinstance(b, (int, str)):
            raise NetlistError(f"garbled netlist: {where} has bit {b!r}")
        if isinstance(b, str) and b not in ("0", "1"):
            raise NetlistError(f"{where} has undefined bit {b!r} (x/z); run setundef")
    return bits


def convert(netlist: dict, kit: dict[str, list[str]], top: str,
            port_order: list[str] | None = None, source: str = "") -> tuple[str, dict]:
    """Return (SPICE text, summary) for module `top` of a Yosys JSON netlist."""
    modules = _need(netlist, "modules", "netlist", dict)
    if top not in modules:
        raise NetlistError(f"module {top!r} not in netlist (has: {', '.join(sorted(modules)) or 'none'})")
    mod = modules[top]
    ports = _need(mod, "ports", f"module {top}", dict)
    cells = _need(mod, "cells", f"module {top}", dict)
    netnames = mod.get("netnames", {})
    if not isinstance(netnames, dict):
        raise NetlistError(f"garbled netlist: module {top}.netnames is not an object")

    # ---- net names: ports first, then public names, then n<bit>
    bit_names: dict[int, list[str]] = {}
    port_pins: list[str] = []
    for pname, p in ports.items():
        bits = _check_bits(_need(p, "bits", f"port {pname}", list), f"port {pname}")
        d = _need(p, "direction", f"port {pname}", str)
        if d not in ("input", "output", "inout"):
            raise NetlistError(f"port {pname} has direction {d!r}")
        for i, b in enumerate(bits):
            pin = _bit_name(pname, len(bits), i, p.get("offset", 0), bool(p.get("upto")))
            if isinstance(b, str):
                raise NetlistError(f"port pin {pin} is tied to constant {b}; not supported")
            if b in bit_names:
                raise NetlistError(f"port pins {bit_names[b][0]} and {pin} are the same net; "
                                   "not supported (add a buffer in the RTL)")
            bit_names[b] = [pin]
            port_pins.append(pin)
    for pin in port_pins:
        if pin in SUPPLIES:
            raise NetlistError(f"module port {pin} clashes with the supply names")

    aliases: dict[int, list[str]] = {}
    for nname in sorted(netnames):
        n = netnames[nname]
        bits = _check_bits(_need(n, "bits", f"net {nname}", list), f"net {nname}")
        if n.get("hide_name") or nname.startswith("$"):
            continue
        for i, b in enumerate(bits):
            if isinstance(b, str):
                continue
            aliases.setdefault(b, []).append(
                _bit_name(nname, len(bits), i, n.get("offset", 0), bool(n.get("upto"))))

    used: set[str] = set(SUPPLIES) | set(port_pins)
    net_of: dict[int, str] = {b: names[0] for b, names in bit_names.items()}
    for b in sorted(aliases):
        if b in net_of:
            continue
        for cand in sorted(aliases[b], key=lambda s: (len(s), s)):
            if cand not in used and not re.fullmatch(r"n\d+", cand):
                net_of[b] = cand
                used.add(cand)
                break

    def net(bit, where) -> str:
        if isinstance(bit, str):
            return "VSS" if bit == "0" else "VDD"
        if bit not in net_of:
            name = f"n{bit}"
            if name in used:
                raise NetlistError(f"net name {name} clashes ({where})")
            net_of[bit] = name
            used.add(name)
        return net_of[bit]

    # ---- cells
    if port_order is not None:
        if sorted(port_order) != sorted(port_pins):
            raise NetlistError(f"--ports {port_order} does not match the module's pins {port_pins}")
        port_pins = list(port_order)

    lines: list[str] = []
    inst_used: set[str] = set()
    counts: dict[str, int] = {}
    width = len(str(len(cells)))
    for k, (cname, cell) in enumerate(cells.items()):
        where = f"cell {cname}"
        ctype = _need(cell, "type", where, str)
        conns = _need(cell, "connections", where, dict)
        if ctype not in kit:
            raise NetlistError(f"{where}: unknown cell type {ctype!r} (not in the kit SPICE)")
        kports = kit[ctype]
        if kports[-2:] != list(SUPPLIES):
            raise NetlistError(f"kit subcircuit {ctype} does not end with VDD VSS: {kports}")
        signal_pins = kports[:-2]
        for pin in conns:
            if pin not in signal_pins:
                raise NetlistError(f"{where} ({ctype}): pin {pin!r} is not a port of the kit "
                                   f"subcircuit ({' '.join(kports)})")
        if cell.get("hide_name") or cname.startswith("$"):
            inst = f"x{k:0{width}d}_{safe(ctype.removeprefix('sg13g2_'))}"
        else:
            inst = "x" + safe(cname)
        if inst.lower() in inst_used:
            raise NetlistError(f"instance name {inst} is not unique")
        inst_used.add(inst.lower())
        dirs = cell.get("port_directions", {})
        nodes = []
        for pin in signal_pins:
            if pin not in conns:
                if dirs.get(pin) == "output" or (not dirs and pin in ("Q_N", "Q")):
                    nodes.append(f"nc_{inst}_{pin}")   # unused output
                    continue
                raise NetlistError(f"{where} ({ctype}): pin {pin} is not connected")
            bits = _check_bits(conns[pin], f"{where}.{pin}")
            if len(bits) != 1:
                raise NetlistError(f"{where} ({ctype}): pin {pin} has {len(bits)} bits")
            nodes.append(net(bits[0], f"{where}.{pin}"))
        lines.append(f"{inst} {' '.join(nodes)} VDD VSS {ctype}")
        counts[ctype] = counts.get(ctype, 0) + 1

    for b in bit_names:
        net(b, "port")

    out = [f"* {top}: Yosys netlist on IHP SG13G2 standard cells",
           f"* written by issra/stdcell_netlist.py from {source or 'JSON'}",
           "* needs the kit cells: .include sg13g2_stdcell.spice",
           f"* {len(lines)} cells: " + ", ".join(f"{v} {t}" for t, v in sorted(counts.items()))]
    for b in sorted(net_of):
        names = [a for a in aliases.get(b, []) if a != net_of[b]]
        if names:
            out.append(f"* alias {net_of[b]} {' '.join(names)}")
    out.append(f".subckt {top} {' '.join(port_pins)} VDD VSS")
    out.extend(lines)
    out.append(f".ends {top}")
    summary = {"cells": len(lines), "counts": counts, "ports": port_pins,
               "nets": len(set(net_of.values()))}
    return "\n".join(out) + "\n", summary


def load_json(path: str | os.PathLike) -> dict:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise NetlistError(f"garbled netlist {path}: {e}") from e
    if not isinstance(data, dict):
        raise NetlistError(f"garbled netlist {path}: top level is not an object")
    return data


def write_netlist(json_path, out_path, top: str = "issra_sequencer", kit_spice=None,
                  port_order: list[str] | None = None) -> dict:
    kit_spice = Path(kit_spice) if kit_spice else default_kit_spice()
    log(f"reading kit subcircuits from {kit_spice}")
    kit = read_kit_subckts(kit_spice)
    log(f"{len(kit)} kit subcircuits")
    log(f"reading {json_path}")
    data = load_json(json_path)
    text, summary = convert(data, kit, top, port_order, source=str(json_path))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    tmp = out_path.with_suffix(out_path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(out_path)
    log(f"module {top}: {summary['cells']} cells, {summary['nets']} nets, "
        f"ports {' '.join(summary['ports'])} VDD VSS")
    for t, v in sorted(summary["counts"].items()):
        log(f"  {v:3d} {t}")
    log(f"wrote {out_path}")
    return summary


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("json", help="Yosys write_json netlist")
    ap.add_argument("-o", "--output", required=True, help="SPICE file to write")
    ap.add_argument("--top", default="issra_sequencer")
    ap.add_argument("--kit-spice", default=None)
    ap.add_argument("--ports", default=None, help="subcircuit port order (space separated)")
    a = ap.parse_args(argv)
    try:
        write_netlist(a.json, a.output, a.top, a.kit_spice, a.ports.split() if a.ports else None)
    except NetlistError as e:
        print(f"[stdcell_netlist] ERROR: {e}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
