#!/usr/bin/env bash
# Schematic study: characterise the schematic cells of tests/cases (a three-state inverter and a
# multiplexer) at both corners and let signoff judge their Liberty and Verilog as a library of
# kind models, ahead of the drawn three-state cells and multiplexers.
# Usage, from the project's root after `make setup`: bash studies/schematic_cells.sh
set -euo pipefail
cd "$(dirname "$0")/.."
study=build/study/schematic_cells
cells="ne_tinv_schematic ne_mux2_schematic"
rm -rf "$study"
mkdir -p "$study/signoff" "$study/lib" "$study/cells" "$study/verilog"
for cell in $cells; do
    cp "tests/cases/$cell.spice" "tests/cases/$cell.v" "$study/cells/"
done

.venv/bin/python - "$study" $cells <<'PY'
import sys
from pathlib import Path

from nesttwig.char import characterise, liberty, specify, verilog
from nesttwig.char.__main__ import between_report
from nesttwig.char.spice import read_corners

study, names = Path(sys.argv[1]), sys.argv[2:]
corners = read_corners("signoff/ne.limits.toml")
logics = {name: verilog.read(study / f"cells/{name}.v") for name in names}
results = {}
for corner in corners:
    for name in names:
        results[name, corner.name] = characterise.Characteriser(
            logics[name], study / f"cells/{name}.spice", corner, study / "char" / name / corner.name).characterise(between=True)
    liberty.write(study / f"lib/study_{corner.name}.lib", corner,
                  [(logics[name], results[name, corner.name], 5.0) for name in names], "studies/schematic_cells.sh")
library = liberty.read(study / f"lib/study_{corners[0].name}.lib")
for name in names:
    specify.write(study / f"cells/{name}.v", library, f"lib/study_{corners[0].name}.lib", name,
                  study / f"verilog/{name}.v", "studies/schematic_cells.sh")
lines, missed = between_report(results)
print("\n".join(lines))
print(f"{len(missed)} places miss the bound between grid points")
with open(study / "signoff/study.toml", "w") as config:
    config.write('kind = "models"\nkit = "sky130"\n')
    for corner in corners:
        config.write(f'\n[[corner]]\nname = "{corner.name}"\nprocess = "{corner.process}"\nvdd = {corner.vdd}\n'
                     f'temp = {corner.temp}\nlib = ["lib/study_{corner.name}.lib"]\n')
    listed = ", ".join(f'"{name}"' for name in names)
    config.write(f'\n[library]\ncells = [{listed}]\nverilog = "verilog/{{cell}}.v"\nnetlist = "cells/{{cell}}.spice"\n')
PY

cd "$study"
signoff run signoff/study.toml --only logic,liberty,arcs -v
