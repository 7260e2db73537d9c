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
     - si_core and gga are drawn (``signoff/si_core.toml``: DRC, LVS, and core_loop on the extracted cells), and
       mod_fr and mod_lp, like every other bench, simulate their merged extraction in both integrators
       (densities, states and start-up met at every corner, section 3, D7).

2 Review of the first circuit
=============================

The landed first circuit was read as at a design review, and three short benches were run on its committed
netlists (blocks at ss_cold, integ at tt, loop at fs_cold). Each finding below gives the failing case, the
fix now in the design and the bench, record or test that shows it. Figures before the fix are from those
runs; figures after are from ``signoff sim`` of the schematic at the corner named, unless the cover says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - integ at tt: the stored current creeps from -44.5 to -49.99 uA through the fine sub-phase while the gga
       bias gates nb, ibg and vbcg recover from the kick of each sub-phase start (settle_error 0.208 %).
     - Serious
     - Each gga filters its own ibg, nb and vbcg (150 kOhm and 1 pF, 150 kOhm and 1 pF, 100 kOhm and a
       0.8 pF MIM), and MSX and MNS are cascoded (MSC, MNC, with MNE on the reference). settle_error is now
       within 0.1 % at every corner (0.029 % at tt, 0.097 % at ss_cold).
     - integ (settle_error at every corner).
   * - C2
     - The 16:1 and 4:1 gga mirrors multiply the noise of the gn sink and the x source below their poles, an
       estimated 60 to 70 nA rms per sample from gga1 against 25 nA budgeted.
     - Serious
     - The same filters take the mirrors' share from 108 to 9.6 nA (MND) and from 54 to 4.9 nA (MBM). The
       channel noise of MNS and MSX themselves still leaves gga1 at about 78 nA, so the budget is not met.
     - noise bench (an estimate from .noise, both modes); open until the model takes the noise per clock.
   * - C3
     - blocks at ss_cold, x1 at 0.9 V: +-40 uA delivers +25.9 and -30.8 uA (gain 0.708), because ri leaves
       0.1 to 0.2 V for the cascodes.
     - Serious
     - Not fixed. With the summing nodes moved by C7, ss_cold gives +38.4 and -40.1 uA. Separate cascode
       biases from the input stage's own currents met ss_cold in a sweep with ideal biases but left 2.7 %
       at tt and 22 % at ff_hot, because the PMOS fold mirror's threshold moves by 0.2 V over the corners.
     - blocks (input_gain_error_pct at every corner, held to 1 % by a goal); *pending*.
   * - C4
     - loop at fs_cold, +2 FS held: gn stops 24 mV under hn, MCG leaves saturation and the loop gain starts at
       -16 dB, because MSR ran at 0.92 V of Vds against 0.49 V in MSER.
     - Serious
     - MSER and MSR are lvt and MSR's drain sits one lvt PMOS diode (MSF) below vgh, which gives MSR 0.2 to
       0.35 V of Vds. The limit starts near 2.4 to 2.5 FS at fs_cold and ff_hot and beyond 2.6 FS elsewhere.
     - loop (held +-2 FS in the rows, +-2.5 FS printed as lf_gain_*_db).
   * - C5
     - integ ran full rate only, and loop_post stopped at the first failing case, so phase_margin_lp had no
       value at ff_hot and fs_cold.
     - Serious
     - integ runs a low-power case (10 uA full scale, 48/48/20 ns phases) and prints its own figures; loop_post
       prints every case, and a case without a margin leaves only its own row without a figure. The low-power
       case reads a gain error of 1.1 to 12.9 % and a settling error of 0.55 to 1.74 % over the corners, which
       no row holds yet (integ at the five corners with the gga's P replica loop, schematic, 2026-12-21). With
       that loop phase_margin_lp has a value at every corner (73.8 deg at ff_hot, loop, schematic).
     - integ (``*_lp_*`` figures), loop, tests/loop_post.test.
   * - C6
     - The N memory gate capacitors were tied to vdd and the P ones to vss, so held currents followed supply
       steps.
     - Serious
     - Every storage capacitor is a MIM to its own device's source rail. A 20 mV step on vdd during a hold
       moved the held current by 20.2 uA before and by 1.78 uA after at tt (0.08 to 5.48 uA over the
       corners). With the gga's P replica loop it reads 0.74 uA at tt and 0.02 to 1.72 uA over the corners
       (integ, schematic, 2026-12-21).
     - integ (hold_supply_ua).
   * - C7
     - vbcg was an NMOS diode voltage, so x sat at 1.15 V (ss_cold), 1.13 V (sf_cold) and 0.70 V (ff_hot).
     - Serious
     - bias holds a replica of MCG at vdd/2 (a pair of equal poly resistors) with a PMOS-input amplifier, all
       biased from iref. With zero held, x now sits at 0.904 (tt), 0.858 (ss_cold), 0.851 (sf_cold), 0.866
       (fs_cold) and 0.951 V (ff_hot). x still moves about 40 mV over +-2 FS held, so it leaves the window near
       full scale at sf_cold and ff_hot.
     - bias_vbcg (replica loop margin at every corner, held by goals), startup rows of mod_fr and mod_lp.
   * - C8
     - clkgen's toggle flip-flop passed a second toggle on the slow fall of ph_h in low power at the cold
       corners, and bitclk lost edges.
     - Serious
     - ph_h and ph_c pass a Schmitt trigger and an inverter before any flip-flop, the flip-flops are static
       master-slave gates of the project's own with the toggle fed from Q through an inverter, and every gate
       is one multi-finger device a side (194 MOSFETs down to 112). A 48-clock mod_lp cut at sf_cold gave 49
       bitclk edges in 49 (44 before), and mod_lp now converts at every corner (density 0.492 to 0.531).
       A 2 ns step at tt still lost 6 edges in 80 clocks (a copy of mod_lp cut to 80 clocks, run in
       ngspice), because the slave node wrote back into the master keeper's input, so each flip-flop now drives its keeper and its slave pass gate from separate
       inverters (116 MOSFETs). The same cut keeps every edge at a 2 and a 5 ns step (``signoff sim ... mod_lp
       --at measure=16`` at tt and sf_cold), and mod_lp runs at 5 ns, with every edge at all five corners in
       the clean-clone CI run of 2026-12-21 10:13.
     - clkgen bench (edge counts), mod_lp at every corner.
   * - C9
     - integ_post passed with the A halves skipped, loop_post had no record that never crosses 0 dB and no test
       of its main, finepair_post always started at 0.
     - Minor
     - Each case added.
     - tests/integ_post.test, tests/loop_post.test, tests/finepair_post.test.

The smaller findings were mended as well: ``make run`` judges the figures that mod_fr printed instead of the
exit code of ``signoff sim``, the README names ``make unit`` as the quick test, the comment in mod_lp gives the
reason for its 1 ns step, the failure note on offset mismatch gives the fix, and this table cites the records by title
and section. The CI cost is still open (``ci_two_cores`` in the pending list).

3 Review of the corners and the drawn core
==========================================

The design with its corners repaired and si_core and gga drawn was read again as at a design review, with
short runs on scratch copies. The table lists its findings D1 to D14. Where a fix is not yet in the design,
the row says so and the figure stands in ``signoff/pending`` or in these rows. Figures marked extracted come
from the merged extraction of si_core and gga with the other blocks on their schematics, in the
clean-clone CI of commit dba9b14 (2026-12-21 22:26); the same figures came from an earlier ``signoff run``
of the modulator configuration (20:34) whose netlists held the same capacitors in another order.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The noise bench gives 142 nA (FR) and 36 nA (LP) rms per sample at tt on the schematic core
       against 75 and 19 nA, an estimate from .noise, about 58 dB of thermal SNR in both modes.
     - Serious
     - Not fixed yet.
     - noise bench; *pending* as sndr_fr and sndr_lp, which come with the model.
   * - D2
     - Input-stage cascodes still hang from ri: input_gain_error 6.72 % (ss_cold), 5.30 % (ff_hot), 8.71 %
       (sf_cold).
     - Serious
     - Not fixed yet.
     - blocks, goal on input_gain_error, *pending*.
   * - D3
     - gain_error reads the input stage and a 4 kOhm ob1 steer switch as well as the integrator.
     - Serious
     - Not fixed yet. Extracted: 5.12 % at fs_cold and 4.80 % at ss_cold.
     - integ, *pending*.
   * - D4
     - The low-power integrator does not settle (integ's LP case 1.1 to 12.9 % gain error, 0.55 to 1.74 %
       settling), and no row holds it.
     - Serious
     - Not fixed yet.
     - integ prints the LP figures; no goal yet.
   * - D5
     - The extracted core loses the loop margin with its real loads on x.
     - Serious
     - Not fixed yet. Extracted: phase_margin_fr 54.11 deg at ff_hot. The planted input-stage fault, which
       that row caught on the schematic core, is no longer caught (failure note on the planted fault on the
       extracted core).
     - loop on the extracted core, *pending* with the fault.
   * - D6
     - The extracted twelve-finger core raises the gain error and the offset.
     - Serious
     - Not fixed yet. Extracted: gain_error 5.12 % (fs_cold), settle_error 1.72 % (ff_hot), offset 3.47 uA
       worst of 30 samples at ss_cold.
     - integ and offset on the extracted core, *pending*.
   * - D7
     - signoff's per-finger extraction doubles the CPU of every bench, and Magic's own merge writes
       junction areas that ngspice multiplies by M again (x: 255.8 um2 against 20.9 um2).
     - Serious
     - ``make merged`` flattens each drawn cell in Magic, extracts capacitance with ``ext2spice cthresh 0.5``
       and merges parallel fingers with scripts/merge_fingers.tcl, which writes the mean area and
       perimeter with ``m`` and ``mult`` equal to the finger count (si_core 204 devices to 78, gga 110 to
       41). The junction area on every net equals the per-finger extraction, and 97.6 % (si_core) and
       98.1 % (gga) of the wiring capacitance is kept. Both configurations take it through ``extracted =``,
       and the layout fault rebuilds it. Magic's merge divided by M was not used, because it breaks x, gn
       and m in the gga (failure note on the junction areas of Magic's merged extraction).
     - tests/merge_fingers.test; every bench of both configurations (mod_fr 961 to 1218 s of ngspice
       analysis time a run, against 936 to 995 s on the schematic core); si_core configuration, SIGNOFF
       PASS.
   * - D8
     - The gga's P replica loop has no stability case.
     - Minor
     - Not fixed yet.
     - None yet.
   * - D9
     - settle_error is a lower bound where successive samples shrink slowly.
     - Minor
     - Not fixed yet.
     - None yet.
   * - D10
     - core_loop takes tt bias voltages at every corner, and loop and core_loop hold their states through an
       E source.
     - Minor
     - Not fixed yet.
     - None yet.
   * - D11
     - The summing nodes follow iref and the resistor corner.
     - Serious
     - Not fixed yet.
     - None yet.
   * - D12
     - Held currents follow vdd through the vbcg reference divider (0.28 uA for a 20 mV step at ss_cold).
     - Serious
     - Not fixed yet.
     - integ prints hold_supply_ua; no goal yet.
   * - D13
     - The comparator's pending row named the wrong inputs; mirror families span model bins.
     - Minor
     - The pending row and the row's description now name the -FS, +-2 uA and +FS inputs that the blocks
       bench counts. The circuit is not changed yet.
     - blocks, goal on comparator_decisions, *pending*.
   * - D14
     - Records and covers out of date.
     - Minor
     - Section 1.4 of the records gives the time of each bench's runs from the clean-clone CI of commit
       dba9b14 and the CPU of the whole run from the operating system. The other sections are labelled as
       schematic runs of earlier commits and are not rerun yet.
     - *bundledelta records*.
