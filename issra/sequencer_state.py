"""Start cards for a sequencer state."""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

# kit flip-flop -> (Q-true slave node, Q-complement slave node).  Checked
# against the kit SPICE at run time when it is available.
FLOP_SLAVE = {
    "sg13g2_dfrbp_1": ("net5", "net2"),
    "sg13g2_dfrbp_2": ("net5", "net2"),
    "sg13g2_dfrbpq_1": ("net5", "net2"),
    "sg13g2_dfrbpq_2": ("net5", "net2"),
}
# cells that store state but that this tool cannot set
OTHER_STORAGE = re.compile(r"^sg13g2_(s?df|dl|sdf)")
CLOCK_GATES = {"sg13g2_lgcp_1", "sg13g2_slgcp_1"}
# which cards to print.  A .nodeset only acts in ngspice's first operating-
# point iterations; when the direct solve fails (it does for the sequencer
# with the kit's OSDI PSP models) gmin stepping starts from 10 mS on every
# node and the state is lost.  A .ic is held through the whole transient
# operating point, gmin stepping included (see doc/failures).
CARDS = {"nodeset": ("nodeset",), "ic": ("ic",), "both": ("nodeset", "ic")}


class StateError(Exception):
    pass


def log(msg: str) -> None:
    print(f"[sequencer_state] {msg}", file=sys.stderr, flush=True)


def read_encodings(rtl: str | os.PathLike) -> tuple[dict[str, int], int]:
    """State name -> code, and the width, from `localparam logic [W-1:0] S_X = W'b...;`."""
    text = Path(rtl).read_text()
    pat = re.compile(r"localparam\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*S_(\w+)\s*=\s*(\d+)'b([01_]+)\s*;")
    enc: dict[str, int] = {}
    widths = set()
    for m in pat.finditer(text):
        w = int(m.group(1)) + 1
        if int(m.group(3)) != w:
            raise StateError(f"state {m.group(2)}: literal width {m.group(3)} != {w}")
        enc[m.group(2)] = int(m.group(4).replace("_", ""), 2)
        widths.add(w)
    if not enc or len(widths) != 1:
        raise StateError(f"no consistent state encodings found in {rtl}")
    if len(set(enc.values())) != len(enc):
        raise StateError(f"state encodings in {rtl} are not unique")
    return enc, widths.pop()


def _join_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def read_kit_ports(kit_spice) -> dict[str, tuple[list[str], set[str]]]:
    """subckt -> (ports, all node names in its body)."""
    res: dict[str, tuple[list[str], set[str]]] = {}
    cur = None
    for line in _join_lines(Path(kit_spice).read_text()):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            cur = tok[1]
            res[cur] = ([t for t in tok[2:] if "=" not in t], set())
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur and tok[0][0] in "xXmM":
            res[cur][1].update(t for t in tok[1:5] if "=" not in t)
    return res


def parse_netlist(path, subckt: str):
    """Return (instances [(name, nodes, cell)], aliases {net: [names]})."""
    path = Path(path)
    if not path.is_file():
        raise StateError(f"netlist not found: {path}")
    insts, aliases, inside, found = [], {}, False, False
    for line in _join_lines(path.read_text()):
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "*" and len(tok) >= 3 and tok[1] == "alias":
            aliases[tok[2]] = tok[3:]
            continue
        if tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            inside = tok[1] == subckt
            found |= inside
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            insts.append((tok[0], tok[1:-1], tok[-1]))
    if not found:
        raise StateError(f"no .subckt {subckt} in {path}")
    return insts, aliases


def nodesets(netlist, state: str, prefix: str, rtl, vdd: str = "1.2",
             subckt: str = "issra_sequencer", kit_spice=None, card: str = "nodeset") -> list[str]:
    if card not in CARDS:
        raise StateError(f"card must be one of {', '.join(CARDS)}")
    enc, width = read_encodings(rtl)
    if state not in enc:
        raise StateError(f"unknown state {state!r}; states are {', '.join(enc)}")
    code = enc[state]
    insts, aliases = parse_netlist(netlist, subckt)

    kit = None
    if kit_spice is None and os.environ.get("PDK_ROOT"):
        kit_spice = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if kit_spice and Path(kit_spice).is_file():
        kit = read_kit_ports(kit_spice)

    def bit_of(net: str):
        """('state', i) / ('cnt', i) / None for a net name and its aliases."""
        for name in [net] + aliases.get(net, []):
            m = re.fullmatch(r"state_(\d+)", name)
            if m:
                return "state", int(m.group(1))
            m = re.fullmatch(r"settle_cnt(?:_(\d+))?", name)
            if m:
                return "cnt", int(m.group(1) or 0)
        return None

    hi = vdd if re.fullmatch(r"[0-9.eE+-]+", vdd) else "{" + vdd + "}"
    lines, seen = [], {}
    for name, nodes, cell in insts:
        if cell in CLOCK_GATES:
            continue
        if cell not in FLOP_SLAVE:
            if OTHER_STORAGE.match(cell):
                raise StateError(f"{name}: storage cell {cell} is not supported")
            continue
        q_true, q_comp = FLOP_SLAVE[cell]
        if kit is not None:
            if cell not in kit:
                raise StateError(f"{cell} not in the kit SPICE")
            ports, body = kit[cell]
            if not {q_true, q_comp} <= body:
                raise StateError(f"{cell} has no nodes {q_true}/{q_comp} in the kit SPICE")
        else:
            ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"] if "dfrbpq" not in cell \
                else ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
        if len(ports) != len(nodes):
            raise StateError(f"{name}: {len(nodes)} nodes for {cell} with ports {ports}")
        pins = dict(zip(ports, nodes))
        hit = None
        for pin, inverted in (("Q", False), ("Q_N", True)):
            if pin in pins:
                b = bit_of(pins[pin])
                if b:
                    if hit:
                        raise StateError(f"{name}: both Q and Q_N name state bits")
                    hit = (b, inverted, pins[pin])
        if not hit:
            raise StateError(f"{name} ({cell}): its Q/Q_N nets "
                             f"{pins.get('Q')}/{pins.get('Q_N')} hold no known state bit")
        (kind, i), inverted, qnet = hit
        if kind == "state":
            if i >= width:
                raise StateError(f"{name}: state bit {i} beyond width {width}")
            val = (code >> i) & 1
        else:
            val = 0
        if (kind, i) in seen:
            raise StateError(f"{name} and {seen[(kind, i)]} both hold {kind} bit {i}")
        seen[(kind, i)] = name
        q5 = val ^ inverted
        path = f"{prefix}.{name}" if prefix else name
        v5, v2 = (hi, "0") if q5 else ("0", hi)
        for c in CARDS[card]:
            lines.append(f".{c} v({path}.{q_true})={v5} v({path}.{q_comp})={v2}"
                         f"  $ {kind}[{i}]={val} on {'Q_N' if inverted else 'Q'} ({qnet})")
        log(f"{name} {cell}: {kind}[{i}] on {'Q_N' if inverted else 'Q'} net {qnet} -> {val}")
    missing = [i for i in range(width) if ("state", i) not in seen]
    if missing:
        raise StateError(f"no flip-flop holds state bit(s) {missing}")
    log(f"state {state} = {code:0{width}b}: {len(seen)} flip-flops set ({card})")
    return [f"* sequencer state {state} ({code:0{width}b}) for {prefix or 'top'}, "
            f"from {netlist}"] + lines


def main(argv=None) -> int:
    here = Path(__file__).resolve().parent.parent
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("state")
    ap.add_argument("prefix", help="instance path of the sequencer, e.g. xtop.xseq ('' for top)")
    ap.add_argument("--vdd", default="1.2", help="high level: a number or a parameter name")
    ap.add_argument("--rtl", default=str(here / "rtl/issra_sequencer.sv"))
    ap.add_argument("--subckt", default="issra_sequencer")
    ap.add_argument("--kit-spice", default=None)
    ap.add_argument("--card", choices=sorted(CARDS), default="nodeset",
                    help="nodeset (default), ic, or both; transient benches need ic")
    a = ap.parse_args(argv)
    try:
        out = nodesets(a.netlist, a.state, a.prefix, a.rtl, a.vdd, a.subckt, a.kit_spice, a.card)
    except (StateError, OSError) as e:
        print(f"[sequencer_state] ERROR: {e}", file=sys.stderr, flush=True)
        return 1
    print("\n".join(out), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
