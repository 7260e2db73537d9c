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

The table gives the figures of the design as committed, by corner. Unless a row says otherwise, each comes
from the schematic netlists with junction areas and estimated wire loads, simulated in ngspice by `.ci/run`
on a clean clone of commit acc1548 with an empty HOME (2026-12-21, started 15:58), which ended in SIGNOFF OPEN
for the modulator and SIGNOFF PASS for the drawn core. The integrator core is also drawn (si_core and gga,
Magic, DRC and LVS clean). Its own row, phase_margin_extracted, comes from the extracted layout in
`signoff run signoff/si_core.toml`; the modulator benches do not use the extracted core yet (see
`mod_extracted` in `signoff/pending`). No figure comes from a model, which is not built yet. The corners are
tt, ss_cold (1.71 V, -20 °C), ff_hot (1.89 V, 85 °C), sf_cold and fs_cold (1.71 V, -20 °C).

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| density_lp_tt, ones density +5 µA minus -5 µA | 0.44 to 0.56 | 0.492 | | met |
| density_lp | 0.44 to 0.56 | 0.492 | 0.492 to 0.523 over the corners | met |
| density_fr_tt, +20 µA minus -20 µA | 0.44 to 0.56 | 0.508 | | met |
| density_fr | 0.44 to 0.56 | 0.508 | 0.500 to 0.523 over the corners | met |
| states_fr, largest state | ≤ 2 FS | 1.49 | 1.75 (fs_cold) | met |
| states_lp | ≤ 2 FS | 1.37 | 1.71 (sf_cold) | met |
| power_fr | ≤ 1.2 mW | 1.049 mW | | met |
| power_lp | ≤ 0.35 mW | 0.273 mW | | met |
| startup_fr | ≤ 32 clocks | 13 | 17 (fs_cold) | met |
| startup_lp | ≤ 32 clocks | 9 | 14 (fs_cold) | met |
| offset, 30 samples at ss_cold | ≤ 3 µA | | 2.20 µA | met |
| offset_stretch | ≤ 1.5 µA | | 2.20 µA | stretch, not met |
| gain_error (integ) | ≤ 3 % | 0.99 % | 5.35 % (ss_cold), 3.57 % (sf_cold), 3.04 % (ff_hot) | pending |
| settle_error (integ) | ≤ 0.1 % | 0.058 % | 0.066 % (ff_hot) | met |
| settle_time (fine_end_ns) | ≤ 26 ns | 25.03 ns | 25.09 ns (ss_cold) | met |
| phase_margin_fr (loop) | ≥ 55° | 57.9° | 56.7° (ff_hot) | met |
| phase_margin_lp (loop) | ≥ 55° | 76.0° | 73.8° (ff_hot) | met |
| phase_margin_extracted (core_loop, extracted layout) | ≥ 55° | 59.2° | 56.6° (ss_cold) | met |
| input_gain_error, project goal (blocks) | ≤ 1 % | 0.94 % | 8.71 % (sf_cold) | pending |
| comparator_decisions, project goal (blocks) | 0 wrong | 0 | 2 (ss_cold, fs_cold) | pending |
| vbcg replica loop margin, project goals (bias_vbcg) | ≥ 55° | 98.3° FR, 93.2° LP | 96.5° FR, 92.7° LP (ff_hot) | met |
| sndr_fr, sndr_lp, agreement_fr, agreement_lp | | | | not built |
| decimator rows | | | | not built |

The drawn core (pictures in `doc/si_core_layout.png` and `doc/gga_layout.png`) measures 30371 µm² for si_core
and 24376 µm² for gga, from the same si_core sign-off run. Its memory rows interleave the A and B pairs and
their coarse and fine halves, with dummies at the row ends, and every storage-gate spine runs between rails of
its own device's source supply.

Every open item, with its reason, is listed in `signoff/pending`, and the findings of the design review with
their fixes are in `doc/design_review.rst`.

## Set-up and use

Two commands set up a fresh machine of the project's kind (Debian with the chip tool image):

```
bash scripts/setup.sh      # Debian packages the project calls, checks of the image's tools
make                       # netlists of the leaf schematics and layouts of the drawn core, into build/
```

`make run` runs the main job, the whole modulator on transistors at full rate and typical corner, and prints
its figures. `make unit` is the quick test (the tcltest suites of the measurement scripts, seconds). `make
test` runs those suites and `signoff run` on every configuration in `signoff/`. CI (`.ci/run`) calls the
set-up and then `make test`, and prints its wall and CPU time. Records outside CI are make targets
(`record-crossings`, `record-finepair`, `record-testpin`, `record-cpu`), with their results in
`doc/records.rst`.

The sign-off is `signoff`, a tool of the machine image that the project needs but does not contain. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending` with its reason, and `make test` accepts it, while `SIGNOFF FAIL` and
`SIGNOFF ERROR` stop it.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: si_core, gga, input_stage, dac, cmp, bias, clkgen |
| `spice/` | hand-written levels: si_integrator, bundledelta |
| `layout/` | Magic Tcl scripts that draw si_core and gga with the kit's device generators |
| `benches/` | ngspice decks: mod_fr, mod_lp, offset, integ, loop, blocks, bias_vbcg, core_loop, clkgen, noise, core_ports, record_finepair |
| `scripts/` | Tcl measurement scripts, the crossings table and the set-up script |
| `signoff/` | sign-off configurations (bundledelta, si_core), copies of the locked limits, pending list |
| `records/` | configuration of the corner crossings, for the record outside CI |
| `tests/` | tcltest suites, `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | design review table, records, design failure notes, layout pictures |
