Design review
=============

The plan was reviewed by reading before any circuit was drawn, and again after the first circuit was measured. A third set of cases came from a review of the specification and the plan. The E rows come from a review of the plan beyond the specification. Each row gives the failing case, its severity, the fix (or why there is none), the test or run that covers it, and the result in the current tree. Figures come from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - 1
     - Sequential switching taken in row-major order needs a row gradient about 4.5 times steeper than a column gradient for the same 4 LSB, and the scheme's residue for such seeds alone passes 0.5 LSB.
     - serious
     - Sequential order follows each seed's own gradient axis. The row-major reading is printed for information.
     - Model bench, gradient-only 99th percentile over 500 seeds, and the scheme comparison in tests/test_model_gradients.py.
     - Met. The joint gradient alone gives an INL 99th percentile of 0.246 LSB with the own-axis scale and 0.401 LSB with the row-major one. With the measured mismatch the inl row reads 0.334 to 0.372 LSB over the corners. The scheme is below random-walk and sequential switching for linear, quadratic and joint gradients, with no listed miss.
   * - 2
     - A latch crossing turned low turns both switches off for a moment, but the output still settles inside 8 ns, so the settling row cannot catch it.
     - serious
     - Replaced by C6. The settle bench prints ``settle.common_node_min_v`` for information.
     - Settle bench at every corner.
     - Printed for information by the settle and crossing benches (README). The crossing rows of C6 now hold the crossing itself.
   * - 3
     - Judging samples against an ideal line makes the resistor spread look like nonlinearity. A 10 Mohm shunt on IREF steals 0.57 LSB.
     - serious
     - Every figure is taken against the endpoint line of V(OUTN) - V(OUTP). IREF has 1 Gohm and 1 pF in parallel.
     - Post-script tests (gain plus offset gives zero, a known bow gives that bow). Whole bench with codes 0 and 1023.
     - Met. Tests pass, the whole bench prints its endpoint LSB.
   * - 4
     - Cross-coupled latches without a reset leave the operating point metastable and kick VBN for about 0.4 us.
     - serious
     - RST_N sets or clears every latch and the logic to mid-scale. Each transient bench holds RST_N low through the operating point and two clock periods, and refuses a transient-start fallback, a stepping failure or a bias kick beyond its bound.
     - Log and kick checks in every transient post script, with tests on synthetic logs and waveforms.
     - Met. No bench reported a fallback or stepping failure, at any corner. The case with RST_N high through the operating point (``make reset-case``, tt) was at first accepted, because gmin stepping settled every latch and the data overwrote it before the first judged sample. The transient post scripts now also refuse a run whose RST_N is high at time zero, and the case is refused (note "Settle run with RST_N high at the operating point").
   * - 5
     - Headroom is worst at ss, 1.62 V and 85 C, which no planned corner covered.
     - serious
     - Fourth corner ss_hot, locked for every row.
     - Staircase and settle rows at ss_hot, bias bench at ss_hot.
     - Met. Staircase 0.032 LSB and settling 1.81 ns at ss_hot.
   * - 6a
     - The clock receiver's tail on VBN would load the array's bias.
     - minor
     - Own leg, VBT.
     - VBN kick printed by every transient bench.
     - Met.
   * - 6b
     - Binary and unary drivers see different gate loads, so the binary bits switch at another instant.
     - minor
     - Every switch gate padded to 17 units.
     - ``settle.gate_cross_spread_ps`` (switches 32, B0, B3).
     - Printed by the settle bench at every corner (README). The latch's paths were balanced (C6), which cut the spread at tt from 56 ps to 12 ps.
   * - 6c
     - "1 ns clock to output" is wrong for set flops at the slow corner.
     - minor
     - A 4 ns window from CKB rising to the latch inputs.
     - Flow setup and hold rows.
     - Met. The SDC asks for R2's outputs 1.12 ns before CK rises (1 ns plus the 0.12 ns CK to CKB skew of dac_clkbuf at ss, -40 C). Worst setup slack 1.269 ns at the slow library, worst hold slack 0.207 ns at the fast one, with a 5 % derate and the routed parasitics.
   * - 6d
     - A long transient of the whole circuit inside the model bench would not fit CI.
     - minor
     - The model's transistor staircase is a DC sweep.
     - CI time of the model bench.
     - Met. The staircase is 64 operating points with KLU (M1), and the whole bench takes about 2.3 CPU minutes a corner.
   * - 6e
     - The CI time table left out the array layout checks and the fault reruns.
     - minor
     - Counted in the CPU table.
     - Measured CPU time per bench in the README.
     - Recorded for every bench that exists.
   * - B1
     - A 20 uV bound on VCAS fails a correct circuit, since the cascode overlap couples tens of fC into it at a code step.
     - serious
     - VCAS bound 2 mV, VBN bound 20 uV.
     - Kick checks of the transient post scripts.
     - Met at every corner: VBN within 14.7 uV and VCAS within 0.45 mV. The first cut's kicks exceeded both bounds and were fixed (C1).
   * - B2
     - At ss_hot a unit source at gm/ID 5 leaves the stack no margin.
     - serious
     - Unit source near gm/ID 6, W 5 um, L 5.2 um.
     - Bias bench and staircase at ss_hot.
     - Met. At ss_hot the source has 148 mV, the cascode 116 mV and the weight-16 switch 189 mV above Vdsat.
   * - B3
     - The fault reruns cost 35 to 45 CPU minutes, not 15.
     - minor
     - Counted in the CI budget.
     - CPU time per bench.
     - All four faults run in CI (README CPU table). The cascode-bias fault reruns the model bench at four corners, about 9 CPU minutes.
   * - C1
     - VCAS at 1.60 V puts every cascode in triode. The 0 to 1023 step moved VBN 47 uV and VCAS 4.6 mV.
     - serious
     - VCAS from a narrow long diode that adds the source's Vdsat and a margin to a cascode VGS. A first resize still gave a 57 uV VBN kick, mended with a longer diode and more decoupling.
     - Bias bench at every corner, kicks in the settle and staircase benches at every corner.
     - Met. A first resize still left a 57 uV VBN kick at tt; the note "VBN kick after a code step" gives its cause and fix.
   * - C2
     - One run peaks at 6 GB and the transients took 17 to 89 minutes each, about 500 CPU minutes for all rows.
     - serious
     - KLU, reltol 1e-3, a 1 ns step ceiling and a two-period reset, compared at tt and ss_hot. ``-j`` from the free memory.
     - Comparison runs, CPU time and peak memory in the README.
     - Met. All of ``.ci/run`` on a clean clone, with the model bench, the logic bench, the flow and all four faults, took 129 CPU minutes and 51 minutes on 8 cores; each whole-circuit run peaks at 6.5 GB.
   * - C3
     - The per-bench CPU budgets did not add up.
     - serious
     - The table counts every run.
     - Sum of the measured CPU times.
     - Recorded in the README (129 CPU minutes measured against 200).
   * - C4
     - d_cosim bridges would drive the latches as ideal sources, and CKB would lose its load.
     - serious
     - Each bridge drives a kit buffer cell, CKB keeps a kit-cell load.
     - Review of the decks.
     - Not applied. A d_cosim version built to these rules was measured (note on CPU time), but every bench keeps the logic as kit cells at transistor level, since the other levers already fit the budget.
   * - C5
     - Three 50 mV margins do not fit the ss_hot stack.
     - serious
     - The source and the cascode are held at 50 mV or more, the switch saturated, at every corner.
     - Bias bench rows at every corner.
     - Met at the four locked corners and at the four crossings of ``make crossings`` (doc/crossings.md). The least switch margin, 145 mV, is at ff, 85 C, 1.62 V with the resistors high.
   * - C6
     - A common-node dip cannot separate a reversed crossing from a normal one at every corner.
     - serious
     - A crossing bench prints the crossing voltage as a fraction of the swing, held at 0.55 or more.
     - Crossing row and the planted latch-crossing fault.
     - Met. The crossing bench found the first cut crossing at 0.54 on the rising edge at ss_cold, a skew between the latch's true and complement paths. The paths were balanced (note "Latch crossing skew"), and both edges now cross at 0.75 or more at every locked corner and crossing. The planted fault (last driver stage widths swapped) fails both rows at every corner.
   * - C7
     - A lever checked on the settled samples alone could move VBN past its bound unseen.
     - minor
     - Every judged figure compared at tt and ss_hot.
     - Comparison runs in the note on CPU time.
     - Met. Settled samples within 0.00001 LSB, settling within 12 ps, VBN within 0.003 uV.
   * - P1
     - Lost headroom, a wrong mirror ratio or swapped outputs lower every element's current alike, and every row taken against its own endpoint line still passes while the 10 mA full scale is missed.
     - serious
     - A DC bench reads the full-scale current through an ammeter with every source on OUTP and then on OUTN, held to 10.0 mA within 2 % by project rows.
     - Full-scale bench at every corner.
     - Met: 9.998 to 10.002 mA on both outputs at every corner.
   * - L1
     - LVS merges parallel devices, so two elements exchanged between buses in the drawn array would still match, and the gradient scheme would be lost unseen.
     - serious
     - array/check_elements.py extracts the layout with Magic, places every device by its position and checks each element's bus, gates and ground against the map.
     - ``element_placement`` row of signoff/dac_array.toml, its garbled-netlist tests, and the planted array-swap fault.
     - Met. 0 of 1,024 elements and 132 dummies misplaced; the fault (two elements' tracks exchanged) passes LVS and is caught with 2.
   * - L2
     - The first drawing ran VBN and VCAS straps across every bus track. The extracted settle bench at tt saw a VBN kick of -98.6 uV against 20 uV, since the buses move about 18 mV with the outputs.
     - serious
     - VBN and VCAS are fed from the array's right-hand edge, where no track runs, and an AVSS rail shields each bus channel. Bus-to-VBN coupling fell from 0.89 pF to 0.011 pF. VCAS decoupling rose to 480 pF and VBN decoupling to 100 pF for margin at the ff, 1.62 V crossing.
     - Settle and staircase benches on the extracted array at every corner and crossing.
     - Met (README, doc/crossings.md). Notes "Bus coupling into the array bias" and "VBN kick after a code step".
   * - M1
     - Every operating point of the model bench's DC core needed gmin stepping, and Sparse reordered 15,000 equations at each one, so 64 codes took about 9 minutes at one corner against a budget of 4 for the whole bench.
     - serious
     - ``.nodeset`` of both outputs near mid-swing and KLU. A slow transient staircase was tried and dropped, since its settled samples moved 0.2 to 0.5 mV with the error control.
     - CPU time of the model bench, same output values with both solvers.
     - Met (note "Operating points of the model bench").
   * - M2
     - RST_N forces the latch drivers' outputs but not their storage. A bench that releases RST_N before any CK edge hands the switches back to whatever state the operating point left in the slave; at ss, 85 C the step deck started with a wrong switch state.
     - minor
     - Every bench releases RST_N after the first sampling edge, and the datasheet asks for RST_N low over at least one CK rising edge with the clock running.
     - Model bench's step deck at every corner.
     - Met (note "Latch state at reset release").
   * - M3
     - The first candidate for the cascode-bias fault, the VCAS diode drawn 0.5 um long, left the unit sources just inside triode, where their spread falls rather than rises, and moved no model figure past its limit.
     - minor
     - The planted slip is the diode's width with a slipped decimal point. The shorter diode stays covered by the bias bench's source_saturation rows, where it reads -4 to -53 mV against the 50 mV floor.
     - ``cascode_bias`` fault against the inl row.
     - Met. In CI the fault gives inl figures of 0.84 to 1.51 LSB over the four corners (note "The cascode-bias fault and the model").
   * - D1
     - Started from zero with AVDD ramped in 1 us and IREF arriving 2 us later, VCAS stayed below 2 mV and VBN at AVDD for 5 ms, because the mirrored copy's cascodes took their gates from VCAS. Every bench began from an operating point, which lands on the working state.
     - serious
     - The copy's cascodes take their gates from AVDD, so nothing that feeds VCAS needs VCAS up first.
     - Start-up bench at every corner and crossing (``startup_time``, at most 100 us), and the planted fault signoff/faults/bias_startup.patch, which puts the gates back on VCAS.
     - Met. 22.2 to 32.6 us over the locked corners and 20.2 to 32.8 us over the crossings. Under the fault the bench reads 997 us (the record's length) at every corner (note "Bias start-up from zero").
   * - D2
     - The W/L 4/2 PMOS mirror needed 1.52 V of source-gate voltage at ss, -40 C and 1.62 V, so the copy ran in triode, the VCAS diode got 0.60 to 0.65 of its current and VCAS followed AVDD instead of IREF.
     - serious
     - Mirror W/L 40/2 and VCAS diode W 0.8 um. The bias bench prints the bias block's own margins and the diode's current against 2 x IREF / 8, and the crossings add sf and fs at 1.62 V and IREF at -10 % and +10 %.
     - Rows ``bias_saturation`` (at least 50 mV) and ``vcas_diode_current`` (within 5 %) at every corner, and ``make crossings``.
     - Met. Diode current 0.981 to 1.014 of its design value and bias margins of at least 95 mV over the locked corners and 17 crossings. The least cascode margin is 53 mV at ss, 85 C with IREF 10 % high, so IREF is specified within 10 % (doc/crossings.md, note "Bias headroom at 1.62 V").
   * - D3
     - Each source's common node follows its output through the switch's DIBL and is recharged at every step, an error of charge that goes as x abs(x') and that settled samples cannot see. The model had no such term and read settled samples, so its 10 MHz and 1 MHz SFDR were equal (72.8 dBc).
     - serious
     - SFDR from each clock period's integral of V(OUTN) - V(OUTP), in the model and on transistors, with the common-node charge in the model. An active cascode under each output was simulated and rejected, because at 1.62 V and -40 C its gate would sit within 40 mV of AVDD and at 85 C it would leave the switch about 30 mV. The switches are drawn at L 0.3 um instead (1 + A of 62 to 76 at 10.9 MHz), and the array's new pitch cuts the common-node capacitance to 0.98 to 1.06 pF.
     - Tone bench through the whole circuit at tt in CI (``sfdr_tone``, ``tone_hd3``), the other corners by ``make tone-corners``. The goal ``tone_agreement_db`` holds the model's HD3 within 3 dB of the transistors'. Stretch row ``sfdr_10m_aim`` at 66 dBc.
     - Met. Model 67.7, 67.2, 65.0 and 68.4 dBc at tt, ss_cold, ss_hot and ff_hot; transistors 66.4 dBc at tt in CI, and 62.0 dBc at ss_hot and 64.3 dBc at ff_hot outside CI on the former pitch. HD3 of model and transistors 0.04 dB apart at tt. The 66 dBc aim is missed at ss_hot (note "Output stage for 10 MHz SFDR"). The tone at ss_cold on the new pitch gives 66.8 dBc, outside CI.
   * - D4
     - AVSS leaves the drawn array through one 2 um met3 pin, which a mesh of the drawn metal puts 8.3 to 9.4 mV below the element sources, about -6 % of full scale if the bias takes its ground there. Extraction is capacitance only, so no bench sees it.
     - serious
     - met4 and met5 planes over the whole array, one via4 per element, two via stacks per column gap from the row rails, and AVSS pinned on met4 and met5 along all four edges. The bias takes its ground at the array's AVSS pin. The pitch went from 12 x 26.5 um to 7 x 20.5 um (bias straps only where used, bus tracks on met2 and met3), which cut the area from 447,915 to 208,772 um2 and the mean unary bus capacitance from 1.07 to 0.83 pF.
     - signoff/dac_array.toml extracts the drawing a second time with wire resistance (cell dac_array_rc) for the DC bench ``array_ground``, with rows ``array_fullscale`` (9.8 to 10.2 mA), ``array_ground_spread`` (at most 0.2 mV) and ``array_pattern_drift`` (at most 0.0005, against the committed array/element_pattern.csv). The model bench reads that pattern as the layout's own gradient.
     - Met in CI, extracted with wire resistance: full scale 9.970 to 9.982 mA, source spread 0.0775 to 0.0777 mV, every source 0.386 mV or less above the pin, pattern drift 1.5e-7 at tt (notes "Ground of the array" and "Drawn unit array").
   * - D5
     - reltol 1e-3 and the 1 ns step ceiling had been compared on the first-cut latch, the schematic array and the old decoupling, and at 1.0 to 1.5 V outputs the per-node tolerance is about one LSB.
     - serious
     - Compared again at ss_cold on the current latch, extracted array and decoupling: the settle deck against ``tran 10p``, reltol 1e-4 and Sparse 1.3, the tone deck against ``tran 100p``, reltol 1e-4 and Sparse 1.3.
     - ``make levers``, recorded in the note on CPU time.
     - Settle met: at ss_cold every judged figure of the CI settings lies within a tenth of its margin of the reference (settled samples within 0.0001 LSB, settling 25 ps, VBN 0.002 uV). The 1 ns ceiling draws the 511 to 512 glitch peak at 1.00 LSB against 1.21 LSB, which no row judges. The tone's reference run did not finish, so its HD3 is not compared yet (listed in signoff/pending, note "CPU time of the whole-circuit transients").
   * - D6
     - model_agreement compared the model with the DC run its element currents came from, and never switched the binary bits. The INL margin depends on the gradient convention. Every bench fed ideal supplies.
     - minor
     - The model bench also solves the 126 codes 16k - 1 and 16k and predicts them from code-0 parameters alone. It prints the INL 99th percentile with the row-major scale and with a quadratic-only gradient. ``make tone-supplies`` runs the tone with 1 nH and 0.5 ohm in each supply pin.
     - Row ``heldout_agreement`` (at most 0.3 LSB) at every corner, and the printed INL figures.
     - Held-out codes and conventions met: rms 0.0003 to 0.0005 LSB. INL 99th percentile 0.405 to 0.444 LSB with the row-major scale and 1.04 LSB with a quadratic gradient alone, against 0.335 to 0.379 LSB for the locked convention; the quadratic-only figure rose from 0.65 LSB with the array's new aspect ratio. The pitch is now set by the drawn tracks (see D4). The tone through the package has not run to its end (listed in signoff/pending).
   * - E1
     - The stretch row (INL at most 0.3 LSB) needs a unit spread near 0.3 % at ss_cold, where the model reads 0.55 %, so about 2.8 times the unit area. On today's outline every bus would grow to about twice its length, and C_com from 1.06 pF to 1.5 to 1.9 pF at ss_hot, which puts SFDR at 10 MHz near the 60 dBc of the specification.
     - serious
     - Trade on the model bench before drawing: unit area, pitch and outline, track capacitance, trunk placement and switch length, each trial at the four corners and at ss_hot with IREF 10 % high. The chosen unit (W 8.94 um, L 9.30 um, 3.2 times today's area) lies on its side with the trunks in a channel between columns 16 and 17, which keeps each source's tracks near today's length, and the cascode stays at W 5 um. A project row holds C_com at ss_hot to the chosen 1.10 pF, so later drawing cannot add to it unseen.
     - ``make array-trade`` (model, today's extraction resized, bus capacitance scaled from the extracted 0.286 fF/um of track and 0.234 fF/um of trunk). Row ``common_node_capacitance`` at ss_hot in CI.
     - Trade done, drawing open. The chosen trial gives 0.260 to 0.286 LSB and 64.3 to 68.6 dBc with C_com 1.094 pF at ss_hot, and still 63.1 dBc with its bus 20 % above the estimate; upright cells with the trunks at the edge missed both rows (note "Array trade for the stretch INL row"). The array is not redrawn yet, so inl_stretch still reads 0.330 to 0.379 LSB and stays in signoff/pending with array_redraw. C_com reads 1.059 pF at ss_hot against the 1.10 pF row on today's array in the clean-clone CI run.
   * - E5
     - While VCAS is still low, IREF has no sink and charges VBN to 1.41 to 1.43 V. When the cascodes turn on, the array draws up to 2.4 times its settled current and, at code 1023, OUTP falls to 0.33 V. A row on the start-up time alone passes.
     - serious
     - Eight diode-connected devices in dac_bias carry IREF into the reference copies until VCAS is up, and sit 0.24 to 0.35 V below threshold afterwards (7 to 70 nA in all, VBN moved by less than 1 uV). The start-up deck now steers the lumped array through its switches into the loads at code 1023.
     - Startup bench at every corner and at the 17 crossings, row ``startup_current`` (peak AVDD current at most 1.5 times settled), with peak VBN and lowest OUTP printed. The start-up fault still fails ``startup_time``.
     - Met on the schematic: ratio 1.033 to 1.036 at the four corners and 1.029 to 1.036 at the crossings, VBN at most 64 mV above its operating point, OUTP at most 22 mV below its settled value, start-up 31.4 to 42.3 us (note "Power-up current"). No sleep mode exists yet, so the wake is not run (startup_wake in signoff/pending).
   * - E6
     - The tone at ss_hot and ff_hot was recorded only on the former pitch. The 511 to 512 glitch grew from 1.0 to 2.1 LSB with no analysis and no impulse area. The datasheet's gradient-convention figures were the former pitch's. There was no noise figure.
     - minor
     - ``make tone-corners`` rerun on the final tree. The settle bench prints the glitch impulse in pV s. The datasheet takes the convention figures of the CI run. A .noise bench of the DC core gives the output current noise at codes 512 and 1023.
     - ``make tone-corners`` (outside CI), ``make glitch-10p`` against the settle bench at tt, the noise bench at every corner (``signoff sim signoff/dac.toml noise``, outside CI, since no row reads it).
     - Met on transistors: ``make tone-corners`` on this tree gives 66.8, 65.3 and 66.9 dBc at ss_cold, ss_hot and ff_hot (run build/tone_corners on commit eecaada, whose circuit equals this tree's), and CI 66.4 dBc at tt, so the 66 dBc aim is missed only at ss_hot. Glitch at tt 2.01 LSB and 1.60 pV s, against 1.94 LSB and 1.57 pV s with ``tran 10p``; the growth comes from the gates' coupling through the wider switches and the binary pairs' later crossing (note "Glitch of the 511 to 512 step"). Convention figures 0.405 to 0.444 LSB row-major and 1.037 to 1.043 LSB quadratic alone. Noise 45.5 to 53.7 pA/sqrt(Hz) at code 512 and up to 212.8 pA/sqrt(Hz) at code 1023 and 1 MHz, where the shared bias adds its own (note "Output current noise"). ngspice's transient is noiseless, so no transient bench sees it.
