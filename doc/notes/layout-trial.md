# Layout trial: npn13G2, hv switch and rppd

The trial cell `trial` holds an npn13G2 of two emitters with an rppd collector
load (w = 1 um, l = 2 um, 586.9 ohm by the PCell's text) and an sg13_hv_nmos
switch (w = 2 um, l = 0.45 um, ng = 2) in its emitter. A ptap1 of 1 um by
1 um ties the substrate to vss. `layout/trial.py` draws it with klayout.db
(`make trial`, which runs `klayout -zz -r layout/trial.py` with KLAYOUT_PATH
set to the kit's klayout folder), `layout/trial.sp` is its schematic and
`layout/trial.toml` its configuration of kind `analog` (drc, lvs, pex with
capacitance only). The script also runs under $PYTHON_EXE when the kit's
python folders are on PYTHONPATH and `sg13g2_pycell_lib` is imported first
to register the PCell library SG13_dev, and it then writes the same GDS.

The ports are labelled as text on Metal1 with datatype 25 (8/25) in the top
cell, as listed below.

| Port | Net in the schematic |
|---|---|
| vcc | top of the rppd |
| out | collectors, bottom of the rppd |
| in | bases |
| en | gate of the switch |
| vss | sources of the switch, substrate, bulk of every device |

## 1 Runs

Two layouts of the npn were checked with the same schematic (`Nx=2`). Run A
is `make trial` followed by `signoff run layout/trial.toml` and
`signoff extract layout/trial.toml trial`. Run B replaces the build with
`klayout -zz -r layout/trial.py -rd output=build/layout/trial.gds -rd npn=pcell`
and repeats the two signoff commands.

| Run | npn drawn as | drc | lvs | Wiring | Area |
|---|---|---|---|---|---|
| A | two fixed `npn13G2` cells, 6.7 um pitch | no violation | 3 devices and 5 ports match | 5.384 fF | 201.54 um2 |
| B | kit PCell `npn13G2`, Nx = 2 | no violation | 3 devices and 5 ports match | 5.130 fF | 165.82 um2 |

The configuration stood in `signoff/` during these runs and was then moved
to `layout/` unchanged, so that `make signoff` does not reach it. Both runs
end in SIGNOFF FAIL, and only because of the spec check ("the
configuration has no [[spec]] row"). Kind `analog` needs at least one row,
and the trial has no specification, so it is not run in CI
(its GDS is not built by `make all` either). The DRC check is live: a
0.04 um Metal1 sliver added to the GDS after it was built gave M1.a, M1.b and M1.d
errors (`signoff run layout/trial.toml --only drc`).

## 2 npn13G2 cell

sg13g2_pr.gds holds `npn13G2`, `npn13G2L` and `npn13G2V`, each with a single
emitter. The `npn13G2` cell has a 0.07 um by 0.9 um emitter (its text reads
`Ae=1*1*0.07*0.90`), measures 6.7 um by 7.11 um and has its origin at the
emitter centre. Its emitter is on Metal2 over a Metal1 strip, the base is a
Metal1 strip below (y = -1.26 to -1.02 um) and the collector a Metal1 strip
above (y = 1.01 to 1.25 um). Two cells abut at 6.7 um without a DRC error,
and straight Metal1 bars along the base and collector strips and a Metal2 bar
between the emitters put them in parallel.

The kit's KLayout PCell `npn13G2` passed drc and lvs as well, at Nx = 2
(run B) and at Nx = 1, 4 and 8 (Nx edited in a copy of the script and in the
schematic, `signoff run layout/trial.toml --only drc,lvs`). It places the
emitters 1.85 um apart in one base, so two emitters take 8.55 um by 7.11 um
against 13.4 um by 7.11 um for two fixed cells. The refusal described in the
drawn-layouts help of signoff concerns Magic's npn generators, in the
paragraph on Magic, and not KLayout's PCell. The tool notes read it as the
kit's generators in general, which the trial does not bear out.

Note that the extraction writes one device of `nx=2` for two fixed cells on
the same nets when the schematic says `Nx=2`. The kit's model scales the
collector-substrate capacitance (cjcp) with `(Nx*0.25)**0.8`, so two separate
cells are simulated with about 13 % less of it than two Nx = 1 devices would
have. The PCell draws one device of Nx emitters in one base, which is what
the model's Nx stands for.

## 3 Emitters and multiplicity in LVS

LVS compares the total emitter count, Nx times m, after parallel devices are
merged. The schematic line of the two-emitter device was varied against
layout A (`signoff run layout/trial.toml --only lvs`, then `signoff extract`).

| Schematic | lvs | Extracted device |
|---|---|---|
| `XQ1 out in emit vss npn13G2 Nx=2` | match | `XQ1 out in emit vss npn13g2 nx=2` |
| `XQ1 ... npn13G2 Nx=1 m=2` | match | `X3`, `X4`, each `nx=1` |
| `XQ1` and `XQ2`, each `Nx=1` | match | `X3`, `X4`, each `nx=1` |
| `XQ1 ... npn13G2 Nx=1` or no Nx | fails: "XQ1 is npn13g2 emitters=1 in the schematic and emitters=2 in the layout" | none |
| `XQ1 ... npn13G2 Nx=3` | fails: emitters=3 against 2 | none |

A multi-emitter device is therefore written as one instance with Nx equal to
the emitters drawn on its nets, as the project's schematics already do. Only
that form keeps the schematic's name in the extracted netlist, which benches
need for probes such as `@q.x1.xq1.qnpn13g2[ic]`. The signoff help says that
only m multiplies, which was seen to hold for MOS fingers (ng is not
compared), while Nx of an npn13G2 counts as well.

Magic on its own extracts each fixed cell as one npn13g2 with `le=70n
we=0.9u` (exchanged) and its emitter on an unnamed node
(build/signoff/trial/cells/trial/flat.spice). signoff mends both before the
match, as its help says.

## 4 hv MOS and rppd

The PCells used and what they needed are listed below.

| PCell | Parameters used | Drawn by the script |
|---|---|---|
| `nmosHV` (sg13_hv_nmos) | w = 2u (total), l = 0.45u, ng = 2 | GatPoly strap across both finger ends with two contacts and Metal1, a Metal1 pad under Via1 on the drain |
| `rppd` | w = 1u, l = 2u, b = 0 | Metal1 to its contact strips |
| `ptap1` | w = 1u, l = 1u | Metal1 bar to the sources |

The nmosHV PCell draws two 1 um fingers with the drain in the middle, 0.16 um
Metal1 strips on source and drain and no gate contact. Its Metal1 strip is
too narrow for Via1, so a 0.3 um by 0.5 um Metal1 pad is drawn under the via.
The gate strap passed drc both inside the PCell's ThickGateOx and 0.3 um
beyond it, so no layer fix was needed. The rppd PCell draws EXTBlock (111/0),
SalBlock and pSD itself, so the missing EXTBlock of Magic's resistors does not
apply. None of the traps for ntap1, antennas or varicaps arise here.

LVS compares W as the total over fingers and m, and L. The switch matched as
`w=2u ng=2`, `w=2u ng=1` and `w=1u m=2`, and failed as `w=1u ng=2` (W = 1
against 2), as `l=0.5u` and as sg13_lv_nmos. The rppd failed at l = 2.2 um
and as `w=0.5u l=1u m=2` (W = 1, L = 1 against W = 1, L = 2). Its bulk node
is not compared (vss and 0 both matched).

## 5 Extracted netlist

The netlist of run A is flat, in the schematic's port order, and the
unlabelled emitter net takes the schematic's name `emit`.

```
X0 emit en vss vss sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 vss en emit vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.45u pre_layout=0
X2 vcc out vss rppd l=2u w=1u b=0
XQ1 out in emit vss npn13g2 nx=2
```

Each MOS finger becomes a device of its own, so the schematic's `XMs` is not
found by name. The 15 wiring capacitors (`Cw0` to `Cw14`) add up to 5.384 fF.
The largest are emit to vss (1.493 fF, and 1.241 fF in run B) and out to
vss (1.084 fF). The rppd
body is a node of its own, `net_2_85_5_4` (named after its place, 2.85 um by
5.4 um), with 0.353 fF to vss, 0.065 fF to out and vcc together, and
`Rfloat0` of 1e15 ohm to ground. That capacitance is not seen by the
resistor's ends.

The netlist loads and solves in ngspice with the kit's typical libraries
(a hand-written operating-point deck, vcc = 2.5 V, in = 1.4 V, en = 2.5 V).
It gave out = 2.227 V, emit = 0.586 V and 0.468 mA from vcc.

## 6 Wire estimates in the schematic

A `cparasitic` of 5 fF from out to vss was added to a copy of the schematic
and `signoff run layout/trial.toml --only lvs` was run against the same
layout. It failed with "the schematic holds ideal elements, which can't be
drawn", although the kit's netgen setup lists `cparasitic` among the classes
it ignores. A drawn leaf's schematic therefore carries no wire estimate, and
the nets inside it get their wiring only from the extraction.

## 7 Not covered

Rotated or mirrored npn cells, bent rppd, pmosHV and extraction with
resistance were not tried.
