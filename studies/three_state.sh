#!/usr/bin/env bash
# Three-state study: characterise the schematic three-state inverter of tests/cases at both
# corners and let signoff judge its Liberty and Verilog as a library of kind models.
# Usage, from the project's root after `make setup`: bash studies/three_state.sh
set -euo pipefail
cd "$(dirname "$0")/.."
study=build/study/three_state
rm -rf "$study"
mkdir -p "$study/signoff" "$study/lib" "$study/cells" "$study/verilog"
cp tests/cases/ne_tinv_schematic.spice tests/cases/ne_tinv_schematic.v "$study/cells/"

.venv/bin/python - "$study" <<'PY'
import sys
from pathlib import Path

from nesttwig.char import characterise, liberty, specify, verilog
from nesttwig.char.__main__ import between_report
from nesttwig.char.spice import read_corners

study = Path(sys.argv[1])
corners = read_corners("signoff/ne.limits.toml")
logic = verilog.read(study / "cells/ne_tinv_schematic.v")
results = {}
for corner in corners:
    found = characterise.Characteriser(logic, study / "cells/ne_tinv_schematic.spice", corner,
                                       study / "char" / corner.name).characterise(between=True)
    results["ne_tinv_schematic", corner.name] = found
    liberty.write(study / f"lib/tri_{corner.name}.lib", corner, [(logic, found, 5.0)], "studies/three_state.sh")
library = liberty.read(study / f"lib/tri_{corners[0].name}.lib")
specify.write(study / "cells/ne_tinv_schematic.v", library, f"lib/tri_{corners[0].name}.lib", "ne_tinv_schematic",
              study / "verilog/ne_tinv_schematic.v", "studies/three_state.sh")
lines, missed = between_report(results)
print("\n".join(lines))
print(f"{len(missed)} places miss the bound between grid points")
with open(study / "signoff/tri.toml", "w") as config:
    config.write('kind = "models"\nkit = "sky130"\n')
    for corner in corners:
        config.write(f'\n[[corner]]\nname = "{corner.name}"\nprocess = "{corner.process}"\nvdd = {corner.vdd}\n'
                     f'temp = {corner.temp}\nlib = ["lib/tri_{corner.name}.lib"]\n')
    config.write('\n[library]\ncells = ["ne_tinv_schematic"]\nverilog = "verilog/{cell}.v"\nnetlist = "cells/{cell}.spice"\n')
PY

cd "$study"
signoff run signoff/tri.toml --only logic,liberty,arcs -v
