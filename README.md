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

Every figure below comes from the schematic netlists with junction areas and estimated wire loads, simulated
in ngspice; none comes from an extracted layout or from the model, which are not built yet. The full-rate,
offset, integ and loop figures are from `signoff run signoff/bundledelta.toml` of 2026-12-20 (19:33), the
low-power figures from `signoff sim signoff/bundledelta.toml mod_lp` at all five corners with the committed
1 ns step (20:01). "Worst" is the worst of the five corners: tt, ss_cold (1.71 V, −20 °C), ff_hot
(1.89 V, 85 °C), sf_cold and fs_cold (1.71 V, −20 °C).

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| density_fr_tt, ones density +20 µA minus −20 µA | 0.44 to 0.56 | 0.516 | | met |
| density_fr | 0.44 to 0.56 | 0.516 | 0.391 (sf_cold) | pending |
| states_fr, largest state | ≤ 2 FS | 1.58 | 1.68 (fs_cold) | met |
| power_fr | ≤ 1.2 mW | 0.951 mW | | met |
| startup_fr | ≤ 32 clocks | 18 | never (ss_cold, sf_cold, ff_hot) | pending |
| density_lp_tt, +5 µA minus −5 µA | 0.44 to 0.56 | 0.492 | | met |
| density_lp, states_lp | as above | 0.492, 1.76 | no value (ss_cold, sf_cold, fs_cold) | pending |
| power_lp | ≤ 0.35 mW | 0.266 mW | | met |
| startup_lp | ≤ 32 clocks | 17 | never (ff_hot), no value (cold corners) | pending |
| offset, 30 samples at ss_cold | ≤ 3 µA | | 2.13 µA | met |
| offset_stretch | ≤ 1.5 µA | | 2.13 µA | stretch, not met |
| gain_error | ≤ 3 % | 1.14 % | 43.5 % (sf_cold) | pending |
| settle_error | ≤ 0.1 % | 0.208 % | 1.26 % (fs_cold) | pending |
| settle_time (fine_end_ns) | ≤ 26 ns | 25.05 ns | 25.14 ns (ss_cold) | met |
| phase_margin_fr | ≥ 55° | 65.8° | 32.8° (sf_cold); no crossover at +2 FS (ff_hot, fs_cold) | pending |
| phase_margin_lp | ≥ 55° | 82.7° | no value (ff_hot, fs_cold) | pending |
| sndr_fr, sndr_lp, agreement_fr, agreement_lp | | | | not built |
| decimator rows | | | | not built |

The cold and hot corners fail mainly because the summing nodes sit at 1.15 V (ss_cold), 1.13 V (sf_cold) and
0.70 V (ff_hot) instead of 0.85 to 0.95 V: vbcg is the gate voltage of an NMOS diode, so the level follows the
sum of the NMOS and PMOS thresholds. The low-power cold corners also lose bitclk edges in clkgen (see
`doc/failures/system-lp-clock-stop.rst`). Every open item, with its reason, is listed in `signoff/pending`.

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
