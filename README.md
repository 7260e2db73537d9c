# bundledelta

bundledelta is a current-input, second-order, single-bit switched-current delta-sigma modulator for SKY130
at 1.8 V. It converts ±40 µA at 16 MS/s, or ±10 µA at 4 MS/s in a low-power mode, at an oversampling ratio
of 64, for SoCs that digitise current-output sensors. Its integrators are built from class AB two-step (S²I)
switched-current memory cells whose shared input node is held at virtual ground by a level-shifted
grounded-gate amplifier, after *A Low-Power Low-Error Single-Ended Virtually-Grounded-Drain Class AB
Switched-Current Memory Cell* (section "Proposed Virtually-Grounded Drain Class AB SI Memory Cell").

## Block diagram

```
 iin ─► input_stage (class AB common gate, pin near 0.9 V) ─┬─ A half ─► x1
                                                           └─ B half ─► dump
 dac ±IFS ─────────────────── A half ─► x1 ; B half ─► dump
 x1 ◄── integ1 = si_core + gga   ob1 1:4 ── A half ─► x2 ; B half ─► dump
                                 oa1 1:4 ─► cmp     oa2 1:4 ─► mon1 (test = 1) or dump
 x2 ◄── integ2 = si_core + gga   oa1 + oa2 (1:2) ─► cmp     ob1 1:4 ─► mon2 (test = 1) or dump
 cmp ─► bit ─► dac and bitstream      bias (iref, mode, range)      clkgen (ph_c, ph_f, ph_h)
```

The loop, normalised to full scale, is y1[n+1] = y1[n] + x[n] − v[n], y2[n+1] = y2[n] + y1[n]/4,
v[n] = sgn(y1[n]/4 + y2[n]/2), which gives NTF = (1 − z⁻¹)².

## Results

RESULTS_TABLE

## Set-up and use

Two commands set up a fresh machine of the project's kind (Debian with the chip tool image):

```
bash scripts/setup.sh      # Debian packages the project calls, checks of the image's tools
make                       # netlists of every leaf schematic into build/netlist
```

`make run` runs the main job, the whole modulator on transistors at full rate and typical corner, and prints
its figures. `make test` runs the tcltest suites of the measurement scripts and `signoff run` on every
configuration in `signoff/`. CI (`.ci/run`) calls the set-up and then `make test`.

The sign-off is `signoff`, a tool of the machine image that the project needs but does not contain. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending` with its reason, and `make test` accepts it, while `SIGNOFF FAIL` and
`SIGNOFF ERROR` stop it.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: si_core, gga, input_stage, dac, cmp, bias, clkgen |
| `spice/` | hand-written levels: si_integrator, bundledelta |
| `benches/` | ngspice decks: mod_fr, mod_lp, offset, integ, loop, blocks |
| `scripts/` | Tcl measurement scripts and the set-up script |
| `signoff/` | sign-off configuration, copy of the locked limits, pending list |
| `tests/` | tcltest suites, `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | design review table, records, design failure notes |
