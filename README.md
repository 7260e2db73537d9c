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

iref takes 10 µA into the pin, and full scale follows it. Full rate (±40 µA) is mode = 0 with range = 0, and
low power (±10 µA) is mode = 1 with range = 1.

Each half of the sample period holds one pulse of each phase, and the A and B cells take alternate halves. In
full rate (31.25 ns half) ph_c is high from 0 to 12 ns, ph_f from 12.75 to 24.75 ns and ph_h from 25.5 to
30.5 ns. In low power (125 ns half) they are high from 0 to 48 ns, 51 to 99 ns and 102 to 122 ns. The benches
drive them through 100 Ω with edges of 0.3 ns (full rate) and 1.2 ns (low power), 10 to 90 %.

## Results

The table gives the figures of the design as committed, by corner. Every bench simulates the integrator core
(si_core and gga) from the merged extraction of its layout, with its wiring capacitance, the junction areas
of every finger and mismatch scaled to each merged device's whole area, and every other block (input stage,
DAC, comparator, bias, clkgen) from its schematic with junction areas and estimated wire loads. The wiring
between the cells is not drawn, so si_integrator and the benches keep its estimate (10 to 15 fF on x). The
figures come from `.ci/run` on a clean clone of commit dba9b14 with an empty HOME (2026-12-21, started
22:26), which ended in SIGNOFF OPEN for the modulator (every failure listed in `signoff/pending`) and SIGNOFF
PASS for the drawn core, whose row phase_margin_extracted comes from `signoff run signoff/si_core.toml` in
the same run. No figure comes from a model, which is not built yet. The corners are tt, ss_cold (1.71 V,
-20 °C), ff_hot (1.89 V, 85 °C), sf_cold and fs_cold (1.71 V, -20 °C).

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| density_lp_tt, ones density +5 µA minus -5 µA | 0.44 to 0.56 | 0.492 | | met |
| density_lp | 0.44 to 0.56 | 0.492 | 0.492 to 0.516 over the corners | met |
| density_fr_tt, +20 µA minus -20 µA | 0.44 to 0.56 | 0.508 | | met |
| density_fr | 0.44 to 0.56 | 0.508 | 0.508 to 0.531 over the corners | met |
| states_fr, largest state | ≤ 2 FS | 1.57 | 1.61 (fs_cold) | met |
| states_lp | ≤ 2 FS | 1.33 | 1.43 (fs_cold) | met |
| power_fr | ≤ 1.2 mW | 1.084 mW | | met |
| power_lp | ≤ 0.35 mW | 0.281 mW | | met |
| startup_fr | ≤ 32 clocks | 12 | 18 (sf_cold) | met |
| startup_lp | ≤ 32 clocks | 11 | 18 (fs_cold) | met |
| offset, 30 samples at ss_cold | ≤ 3 µA | | 3.47 µA, 13 samples over 3 µA | pending |
| offset_stretch | ≤ 1.5 µA | | 3.47 µA | stretch, not met |
| gain_error (integ) | ≤ 3 % | 1.26 % | 5.12 % (fs_cold), 4.80 % (ss_cold) | pending |
| settle_error (integ) | ≤ 0.1 % | 0.189 % | 1.72 % (ff_hot), 0.112 % (ss_cold) | pending |
| settle_time (fine_end_ns) | ≤ 26 ns | 25.11 ns | 25.19 ns (ss_cold) | met |
| phase_margin_fr (loop) | ≥ 55° | 55.1° | 54.1° (ff_hot) | pending |
| phase_margin_lp (loop) | ≥ 55° | 71.1° | 69.2° (ff_hot) | met |
| phase_margin_extracted (core_loop) | ≥ 55° | 59.3° | 56.8° (ss_cold) | met |
| input_gain_error, project goal (blocks, schematic blocks only) | ≤ 1 % | 0.94 % | 8.71 % (sf_cold) | pending |
| comparator_decisions, project goal (blocks, schematic blocks only) | 0 wrong | 0 | 2 (ss_cold, fs_cold) | pending |
| vbcg replica loop margin, project goals (bias_vbcg) | ≥ 55° | 99.7° FR, 93.8° LP | 97.7° FR, 93.2° LP (ff_hot) | met |
| sndr_fr, sndr_lp | ≥ 60 dB | | | not built; the noise bench's estimate from .noise (142 nA FR, 36 nA LP rms a sample at tt) already gives about 58 dB of thermal SNR in both modes, under the 60 dB limit (schematic core, `signoff sim signoff/bundledelta.toml noise --corner tt --schematic` on commit ff7fd88; the noise bench does not run on the extracted core yet, because it names the schematic's devices) |
| agreement_fr, agreement_lp | | | | not built |
| decimator rows | | | | not built |

On the schematic core (clean-clone CI of commit acc1548), offset (2.20 µA), settle_error (0.066 %) and
phase_margin_fr (56.7°) were met at every corner; the extracted core misses them, and they stay in `signoff/pending` with the
extracted figures above until the core is redrawn. The planted input-stage fault, which phase_margin_fr
caught on the schematic core, cannot be caught while that row misses without it, and is listed there too.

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
make                       # netlists of the leaf schematics, layouts and merged extraction of the drawn core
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
| `layout/` | Magic Tcl scripts that draw si_core and gga with the kit's device generators, and their extraction |
| `benches/` | ngspice decks: mod_fr, mod_lp, offset, integ, loop, blocks, bias_vbcg, core_loop, clkgen, noise, core_ports, record_finepair |
| `scripts/` | Tcl measurement scripts, the finger merge of the extraction, the crossings table and the set-up script |
| `signoff/` | sign-off configurations (bundledelta, si_core), copies of the locked limits, pending list |
| `records/` | configuration of the corner crossings, for the record outside CI |
| `tests/` | tcltest suites, `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | design review table, records, design failure notes, layout pictures |
