#!/usr/bin/env python3
"""Symbol writer for the Arcrest leaf cells"""

import pathlib

# Port order of each cell
CELLS = {
    "arcrest_core": ["VA", "VB", "VPTAT", "VREF", "VDET", "VTAP_HI", "VTAP_LO", "VSS"],
    "arcrest_amp": ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "EN", "HOLD"],
    "arcrest_sum": ["VDD", "VSS", "PG", "VA", "VB", "VREF", "VDET", "IBIAS_AMP", "EN"],
    "arcrest_start": ["VDD", "VSS", "EN", "INJ_OFF", "VDET", "VTAP_HI", "VTAP_LO", "VB", "PG",
                      "HOLD", "READY"],
    "arcrest_mux": ["VDD", "VSS", "VPTAT", "VBE", "VREF", "S_PTAT", "S_VBE", "S_VREF", "TEST"],
}

PITCH = 20


def symbol(ports):
    height = PITCH * (len(ports) + 1)
    lines = [
        "v {xschem version=3.4.7 file_version=1.2}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        'generator="xschem/make_symbols.py"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"B 4 -80 0 80 {height} {{}}",
        f"T {{@symname}} -70 {height + 5} 0 0 0.25 0.25 {{}}",
        "T {@name} -70 -20 0 0 0.25 0.25 {}",
    ]
    for index, port in enumerate(ports):
        y = PITCH * (index + 1)
        lines.append(f"L 7 -100 {y} -80 {y} {{}}")
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"T {{{port}}} -75 {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


# Write one symbol a cell
here = pathlib.Path(__file__).resolve().parent
for cell, ports in CELLS.items():
    (here / f"{cell}.sym").write_text(symbol(ports))
    print(f"wrote {cell}.sym")
