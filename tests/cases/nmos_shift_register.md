# Readings of the shift-register example

nmos_shift_register.sticks is the shift-register cell of the Sticks Standard Proposal (section
Example of the Sticks Standard in Action), retyped with the NMOS technology part of section An
Example. The scan of that page is garbled, so each reading below was chosen, and the reason is
given. The file keeps the example's line breaks and its two comments. The section's picture is
missing from the scan, and nothing here depends on it.

| Scan | Reading | Reason |
|---|---|---|
| `S R c e l l`, and the spaced letters throughout | `SRcell` | The scan spaces out letters across the whole example. Names hold no spaces. |
| `microns 1`, `cell.  1` | `microns ]`, `cell. ]` | Each comment opens with `[` and must close. The scan turns `]` into `1` in the BNF too. |
| `T h i s  i s  . the` | `This is the` | A stray `.` inside a comment. Comments are removed, so this changes nothing. |
| `o u t p u t  20,s` | `output 20,5` | The constraint `(input.Y = output.Y)` puts the output at y 5, level with `input 0,5`. |
| `gnd in 0, 0,` | `gndin 0,0,` | The constraints name `gndin`. |
| `p d  H 1 0 5,s` | `pd N 1 0 5,5` | An orientation is `N` or `M`. The rotation 1 0 leaves the +x axis in place, which keeps the NTRN gate horizontal, as the IN poly twig from `input 0,5` needs. The transistor sits at y 5 on that twig, below `pu` (`pd.Y < pu.Y`). |
| `p o  5,15` | `pu 5,15` | The twigs name `pu.in` and `pu.out` and the constraints `pu.X` and `pu.Y`. It is the pull-up resistor of the stage. |
| `WCON` | `NCON` | The NMOS part has NCON, the contact between metal and another layer. `gc` and `pc` join the GND and PWR metal to diffusion. |
| `HBUT` | `NBUT` | The NMOS part has NBUT, the butting contact. `tored` joins the OUT poly to diffusion. |
| `t o r e d  11,5` | `tored 17,5` | `clktop.X < tored.X` and `tored.X < output.X` need 15 < x < 20. At the scanned 11 the checker lists both relations on `clktop` and `clkbottom` (tests/test_sticks_check.py). We read the 1 as a 7. |
| `POINT:.downbend` | `POINT: downbend` | A `.` there is a special character that the grammar can't take. |
| `pu.1n` | `pu.in` | NRES has the connectors in and out. |
| `t o r a d  o u t p u t i` | `tored output;` | `tored` is the only such name, and a twig ends with `;`. |
| `(pd .d ra in)` | `(pd.drain)` | NTRN has the connectors source, drain and gate. |
| `gnd1n`, `c1ktop`, `c1kbottom`, `t0red`, `0utput`, `gnd0ut`, `pwr0ut`, `d0wnbend` | `gndin`, `clktop`, `clkbottom`, `tored`, `output`, `gndout`, `pwrout`, `downbend` | In the constraints the scan turns l, i and o into 1 and 0. The names are declared with letters. |
