#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wires.py  Extracted wire capacitance of the core's critical nets
# ----------------------------------------------------------------------------
"""Reads pigota_core from the netlist in $SIGNOFF_NETLIST (or the file
given) and prints, in fF, the capacitance on each critical net, the
coupling from each X to its own output and the net coupling from each input
to the two outputs.

A net's capacitance is every extracted capacitor on it, to ground and to
any other net. Capacitors of the kit's devices (cap_cmim) are subcircuits,
not C elements, so they are not counted."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from readers.cards import CardError, spice_number  # noqa: E402

CELL = "pigota_core"
NETS = ["XP", "XN", "VCMFB", "OUTP", "OUTN", "INP", "INN"]


class WireError(RuntimeError):
    pass


def spice_value(text):
    try:
        return spice_number(text)
    except CardError:
        raise WireError(f"not a capacitance: {text!r}") from None


def cell_lines(text, cell=CELL):
    """The continuation-joined lines of one subcircuit."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(words)
    raise WireError(f"no complete .subckt {cell} in the netlist")


def capacitors(text):
    """{(net, net): farads} of the C elements of the core, nets upper case."""
    pairs = {}
    for words in cell_lines(text):
        if not words[0].upper().startswith("C"):
            continue
        if len(words) < 4:
            raise WireError(f"short capacitor line: {' '.join(words)}")
        value = spice_value(words[3].split("=")[-1])
        key = tuple(sorted((words[1].upper(), words[2].upper())))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise WireError(f"{CELL} holds no extracted capacitor; is it the schematic?")
    return pairs


def coupling(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def figures(pairs):
    """Every printed figure in fF."""
    total = {net: sum(value for key, value in pairs.items() if net in key) for net in NETS}
    missing = [net for net in NETS if total[net] == 0.0]
    if missing:
        raise WireError(f"no capacitance on {', '.join(missing)}; are the nets named?")
    out = {f"c_{net.lower()}_ff": total[net] * 1e15 for net in NETS}
    out["k_xp_outp_ff"] = coupling(pairs, "XP", "OUTP") * 1e15
    out["k_xn_outn_ff"] = coupling(pairs, "XN", "OUTN") * 1e15
    out["k_inp_net_ff"] = (coupling(pairs, "INP", "OUTN") - coupling(pairs, "INP", "OUTP")) * 1e15
    out["k_inn_net_ff"] = (coupling(pairs, "INN", "OUTP") - coupling(pairs, "INN", "OUTN")) * 1e15

    out["c_x_ff"] = max(out["c_xp_ff"], out["c_xn_ff"])
    out["x_diff_ff"] = abs(out["c_xp_ff"] - out["c_xn_ff"])
    out["c_out_ff"] = max(out["c_outp_ff"], out["c_outn_ff"])
    out["c_in_ff"] = max(out["c_inp_ff"], out["c_inn_ff"])
    out["k_x_out_ff"] = max(out["k_xp_outp_ff"], out["k_xn_outn_ff"])
    out["k_in_out_ff"] = max(abs(out["k_inp_net_ff"]), abs(out["k_inn_net_ff"]))
    return out


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path:
            raise WireError("no netlist: give a file or set SIGNOFF_NETLIST")
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise WireError(f"{path}: {error.strerror}") from None
        values = figures(capacitors(text))
    except WireError as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
