#!/usr/bin/env python3
"""Writes benches/starter.spice from benches/starter.spice.in and ip/starter.spice.

The deck's stress and junction checks name every device pair of the starter,
so they are typed out from the netlist whenever it changes (make starter-deck).
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"VIN": "vin", "VSW": "vsw", "VOUT": "vout", "VSS": "vss", "STOP": "stop", "LOWIN": "lowin"}


def node(name):
    return PORTS.get(name.upper(), name.lower())


def devices(netlist):
    for line in netlist.splitlines():
        fields = line.split()
        if line.startswith("X") and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            drain, gate, source, bulk = (node(name) for name in fields[1:5])
            yield fields[5][8], drain, gate, source, bulk


def deck(template, netlist):
    nodes, pairs, junctions = [], [], []
    for kind, drain, gate, source, bulk in devices(netlist):
        for name in (drain, gate, source, bulk):
            if name not in nodes:
                nodes.append(name)
        for other in (drain, source, bulk):
            pair = tuple(sorted((gate, other)))
            if other != gate and pair not in pairs:
                pairs.append(pair)
        for terminal in (drain, source):
            junction = (kind, terminal, bulk)
            if terminal != bulk and junction not in junctions:
                junctions.append(junction)
    if not pairs:
        raise ValueError("no sg13_lv device in the starter netlist")

    inner = [name for name in nodes if name not in PORTS.values()]
    lets = "\n".join(f"    let {name} = v(xstarter.{name})" for name in inner)
    peaks = "\n".join(f"    let peak = max(peak, vecmax(abs({a} - {b}) - outside))" for a, b in pairs)
    forward = []
    for kind, terminal, bulk in junctions:
        high, low = (bulk, terminal) if kind == "n" else (terminal, bulk)
        forward.append(f"    let bias = max(bias, vecmax({high} - {low} - outside))")
    text = template
    for key, value in (("@SAVE@", " ".join(f"xstarter.{name}" for name in inner)),
                       ("@NODES@", lets), ("@PAIRS@", peaks), ("@FWD@", "\n".join(forward))):
        if key not in text:
            raise ValueError(f"the template has no {key}")
        text = text.replace(key, value)
    title, rest = text.split("\n", 1)
    return f"{title}\n* written by benches/starter_deck.py from benches/starter.spice.in and ip/starter.spice\n{rest}"


def main():
    template = (ROOT / "benches" / "starter.spice.in").read_text()
    netlist = (ROOT / "ip" / "starter.spice").read_text()
    output = ROOT / "benches" / "starter.spice"
    text = deck(template, netlist)
    if "--check" in sys.argv[1:]:
        if output.read_text() != text:
            sys.exit("benches/starter.spice is older than its template or the netlist; run make starter-deck")
        return
    output.write_text(text)


if __name__ == "__main__":
    main()
