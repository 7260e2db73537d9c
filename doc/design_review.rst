=============================
bundledelta design review
=============================

1 Result
========

The plan was reviewed before design work started, by reviewers who had no part in it and who got only the
requirements and the plan. Concrete cases were worked through step by step and in small ideal models; no
circuit was simulated for the review. A second reading of the plan added one case (S1). The table below lists every
finding with its severity, the fix now in the design (or the reason for none) and the bench, test or record
that covers it. A cover marked *pending* belongs to a part that is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fine pair never reset: 0.3 uA of coarse-to-fine injection mismatch in A1 integrates in the fine pair
       (82 uA after 272 clocks in an ideal loop).
     - Serious
     - The fine gates are switched to the replica voltages vrn and vrp in every coarse sub-phase, so the fine
       pair restarts from zero net current.
     - ``make record-finepair`` (2000 clocks of integ with mismatch, fine-pair current read), results in
       *bundledelta records*, section 1.3.
   * - R2
     - Steering and strobe in ph_h: a 60 uA step lands on x1 while no pair samples, the gga output rails and a
       late strobe misses the next ph_c.
     - Serious
     - Steer select retimed by the rise of ph_c; strobe at the rise of ph_f in the B half (18 ns to resolve);
       gga outputs parked between sub-phases.
     - integ (through clkgen's real steering), mod_fr at every corner.
   * - R3
     - The 1 pF of the input source on x1 pulls the x pole to 55 MHz and the phase margin to 45 to 55 deg.
     - Serious
     - A class AB common-gate input stage holds iin near the summing-node level and steers cascoded drains,
       so x1 sees only the drain capacitance.
     - loop and integ, which carry the input stage, the DAC and the source on x.
   * - R4
     - The 1010 offset pattern drives y2 past 2 FS by clock 8 and clips y1, compressing the samples that decide
       the row.
     - Serious
     - Zero-mean pattern 1001 0110, y1 read on mon1 over 8 clocks after 4.
     - offset bench (30 samples at ss_cold); tests/offset_post.test with a planted 2 uA drift of known sign.
   * - R5
     - LP noise does not scale with bias: 27 to 31 nA against 19 nA, SNDR 58.8 to 60.1 dB.
     - Serious
     - LP budget of its own: mode-switched gate capacitors (about 1.8 times the memory gate capacitance) in
       si_core, low gm/Id sources in the DAC, gga and input stage.
     - *pending*: .noise in both modes in the model benches and sndr_lp come with the model.
   * - R6
     - Settling floor: at 60 MHz and 55 deg the coarse step leaves 1.2 % and the gga output charge kicks the
       fine gates by 6 %.
     - Serious
     - Target of 75 MHz and 65 deg at every corner, both modes, held 0 and +-2 FS; gga outputs parked on the
       replica voltages; 30 uA of gga drive.
     - integ (40 uA step, and a case with 1.5 FS stored), loop at +-2 FS in both modes.
   * - R7
     - 5 uA of comparator offset with c = 0.5 pushes y2 to 2.25 to 2.38 FS.
     - Serious
     - c = 0.25 (ob1 at 1:4 into x2), comparator sums y1/4 + y2/2; comparator offset budget 5 uA (FR) and
       1.25 uA (LP).
     - states rows of mod_fr and mod_lp; *pending*: the model with its comparator offset.
   * - R8
     - A floating monitor output swings rail to rail and kicks A1's gates by about 20 mV.
     - Serious
     - A test pin: with test = 0 the monitor copies end on the dump node.
     - ``make record-testpin`` (mod_fr with test = 0 against test = 1), results in *bundledelta records*,
       section 1.1.
   * - R9
     - No CPU budget: 25 transistor modulator runs and a 32-clock offset bench take 120 to 370 CPU minutes on
       two cores.
     - Serious
     - One transistor modulator run per corner and mode, which also gives start-up; the offset bench reads 12
       clocks after a 200 ns ramp and 6 clocks of start. The circuit fault aims at density_fr_tt, which runs
       at tt only. The one integ row that passes at every corner (settle_time) was tried with the A fine
       gate on ph_h, which stopped the integ post script at tt instead of failing the row.
     - mod_fr and mod_lp print cpu_s and points_per_clock; ``make record-cpu``, results in
       *bundledelta records*, section 1.2.
   * - R10
     - An all-ones decimator window gives +2^18, which a 19-bit word wraps.
     - Minor
     - 20-bit output word; all-ones and all-zeros cases.
     - *pending*: decim comes with the decimator.
   * - R11
     - The timing table did not add up to the 31.25 ns half period.
     - Minor
     - Each half starts at the rise of ph_c; fine_end_ns is read at the switch gates after clkgen.
     - integ (settle_time row).
   * - R12
     - A and B carried unequal gate load.
     - Minor
     - Four equal 1:4 copies, two on each cell, each mirroring both the coarse and the fine pair.
     - si_core schematic; integ.
   * - R13
     - States unbounded in overload.
     - Minor
     - The gga output swing limits a pair near 2.5 FS; ready_cycles also waits for the states to lie within
       2 FS.
     - startup rows; *pending*: the overload record.
   * - R14
     - Settling characterised at 40 uA while real steps are 60 to 80 uA.
     - Minor
     - The model's settling is characterised at the real step sizes.
     - *pending*: comes with the model.
   * - R15
     - With a PMOS common-gate input gn stays below x and the N memory reached only 1 FS at ss_cold.
     - Minor
     - Headroom check includes gn and gp; the N memory is sized for Iq + 2 FS at the reachable gate voltage.
     - loop at +-2 FS and mod_fr at ss_cold and the cold skewed corners.
   * - R16
     - 8 settling clocks after the input reversal left a 4 FS transient in about 1 % of start states.
     - Minor
     - 24 settling clocks.
     - mod_fr and mod_lp (24 + 128 clocks per polarity).
   * - R17
     - bitclk had no defined phase and the transistor bit never reached the decimator.
     - Minor
     - bitclk is the steer select.
     - *pending*: the d_cosim record comes with the decimator.
   * - S1
     - The extracted si_core is never put back into the modulator, so coupling from a copy output or a clock
       line onto the held A gates could upset the comparator sum while DRC, LVS, integ and loop pass.
     - Serious
     - mod_fr and mod_lp are to run with the extracted si_core in both integrators, held to the same density
       and state limits and labelled as extracted.
     - *pending*: comes with the drawn si_core (``mod_extracted``).
