Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and working concrete cases through it. A second reading of the plan added the cases S1 and S2. The gating twin, which came once the whole loop ran on transistors, was reviewed the same way and added X1 to X5. V1 to V6 came from a review of the first-cut design, V7 from a loop run, V8 and V9 from the first runs on the extracted core, and V10 from the model bench. W1 to W6 are the faults of the second plan review, which read the plan's sections on the drawn core, the model and the rest of the logic. Y1 to Y5 came from the review of the model's landing, and Z1 to Z4 from a reading of the plan revised after it. Each row gives the failing case, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - FF_in toggles 20 or 21 times during the 192-clock wait, so at the first edge after ready it equals FF_carry for about half of the input phases. The phase detector is then inverted until a slip.
     - serious
     - FF_in and FF_carry are held in reset while ``run`` is low, and the first input edge after release sets FF_in.
     - Icarus logic test (first packet polarity over input phases); loop benches print ``first_packet_polarity``.
   * - R2
     - With FF_carry static and FF_in toggling during preset, I_p flows into the ``vmid`` tap and lifts the thresholds by 25 to 55 mV at release.
     - moderate
     - The R1 reset keeps the XOR low during preset.
     - Loop benches print the three taps at release.
   * - R3
     - A 9 MHz start from ``vmid`` with c[n-1] = 1 rings ``vsum`` down to 0.32 V and slips cycles in some start phases.
     - serious
     - The logic counts clocks over 8 ``xin`` periods during the wait, picks the preset tap, seeds c[n-1], and places the first Carry 3 or 4 clocks after the first edge.
     - ``loop_9mhz`` and ``loop_11mhz``; Icarus logic test at 9, 10 and 11 MHz. ``logic_bench`` sweeps 12 input phases at release at 9, 10 and 11 MHz on the model.
   * - R4
     - A stopped input or one far outside 9 to 11 MHz gives a plausible code with no flag.
     - serious
     - The logic counts ``xin`` toggles minus Carry events; leaving -1 to +1, or 12 clocks without a toggle, drops ``valid`` and repeats the start.
     - Icarus logic test (stopped input); ``logic_bench`` on the model with a stopped input and at 8 and 14 MHz.
   * - R5
     - The I_n tail after the strobe, start transients and the resistor corner take ``vsum`` over 0.26 to 0.75 V, past the headroom budget.
     - moderate
     - Both cascode sources are designed for ``vsum`` from 0.30 to 0.78 V at 1.08 V.
     - ``ip_pulse`` and ``in_pulse`` at ``vsum`` 0.30 and 0.78 V, every corner.
   * - R6
     - A source that steers its current to a fixed dump node moves up to 1.2 fC of ``vsum``-dependent charge per packet, a leak on the integrator.
     - serious
     - Each drain stays on ``vsum``, and each source is turned off at its cascode source by an auxiliary source and a clamp.
     - Overshoot rows of ``ip_pulse`` and ``in_pulse`` at both ends of ``vsum``. The model takes the switching charge of each source at both ends of ``vsum`` from its block runs at every corner.
   * - R7
     - Comparator kickback of 6 to 14 fC shifts a tap with 2 pF of decoupling by up to 14 mV.
     - moderate
     - Each tap carries about 0.67 pF, a third of the summing capacitor, so that ``vsum`` and the tap move together. On transistors this did not hold: with three comparators on ``vsum`` the ``vhi`` comparator needed 1.6 to 2.1 mV of overdrive to decide correctly. Each comparator input now has 10 kOhm of rppd onto a local 0.3 pF MIM capacitor, which brought the systematic trip points to 0.08 to 0.19 mV. The filters shift the thresholds while ``vsum`` ramps (about -2.4 mV for ``vhi`` at tt), which the model must take.
     - ``comparator`` and ``comparator_offset`` with the real loads, every corner.
   * - R8
     - At the slow corner (k = 0.099) the SNR floor is about 80 dB, with 19% of input phases below it.
     - serious
     - No fix inside the specified I_p, C and Delta. The row is carried with the smallest margin, and the model reports the worst of 8 input phases with the median.
     - ``model`` at every corner (V10, W1).
   * - R9
     - A running clock in power-down and long-channel NMOS leakage exceed the 5 uA budget.
     - serious
     - ``clk`` and ``fin`` are gated by ``pd`` in the first receiver stage, every flip-flop is in reset, off NMOS are minimum length or stacked.
     - ``powerdown`` with clock and input running, at 125 C, every corner.
   * - R10
     - The whole-loop runs may not fit the CI time.
     - moderate
     - Loop benches start from the operating point with ``pd`` low, the internal clock is gated until ``run``, and only the needed nodes are saved.
     - CI wall time recorded in the README.
   * - S1
     - An input edge one clock before release toggles ``xin`` while FF_in is still in reset. Taken as the first edge, it places Carry before the real first edge, so I_p runs with inverted polarity and the loop slips.
     - serious
     - The logic releases FF_in and FF_carry one clock after a synchronised ``xin`` toggle, 3 to 4.5 clocks after that input edge and clear of the next one, and takes only a later toggle as the first edge.
     - Icarus logic test sweeps the input phase at release. ``make -j8 start-sweep`` runs the 9 MHz loop on transistors at eight input phases, recorded in ``doc/start.md``: every phase started with the right polarity and locked.
   * - S2
     - With the internal clock gated by ``run``, a restart during an I_n pulse leaves I_n on, and presets passed through clocked flip-flops never reach their switches.
     - serious
     - Every I_n flip-flop is cleared asynchronously while ``run`` is low, and the preset switches are driven straight from the logic's levels.
     - Icarus logic test (restart). ``make -j3 restart`` runs the 10 MHz loop on transistors, losing lock during an I_n pulse at three Carry phases, recorded in ``doc/start.md``: I_n was off within a clock and the loop locked again.
   * - X1
     - With the twin in every loop run, no row would hold the main function with ``gating`` as transistors, and a glitch of its cells could reach no row.
     - serious
     - ``loop_10mhz``, held at typical alone, keeps every cell of ``gating`` as transistors. Only ``loop_9mhz`` and ``loop_11mhz``, which hold tracking at every corner, take the twin.
     - ``loop_typical`` on transistors; ``gating_glitches`` and ``gating_half_select`` on the transistor cells at every corner.
   * - X2
     - The supply-current row would lose ``gating`` and its clock tree, about 35 uA.
     - serious
     - As X1: ``supply_current`` comes from ``loop_10mhz``. ``powerdown`` also keeps ``gating`` as transistors.
     - ``supply_current`` and ``powerdown_current``.
   * - X3
     - A bound on the largest edge error passes a constant bias, which adds up at every Carry, and replaced cells take their input load off the kept cells.
     - serious
     - The ``gating`` bench holds the mean signed edge difference of every kind of edge within 20 ps and the largest within 100 ps, a kit inverter loads each net for every replaced input pin, and the 10 MHz comparison prints the ``vsum`` difference at each strobe.
     - ``twin_edge_mean`` and ``twin_edge_largest`` at every corner; ``make twin-10mhz``, recorded in ``doc/twin.md``.
   * - X4
     - A committed delay table would part the loop's delays from the block simulations at its corner.
     - serious
     - Each twin run is a command bench that first runs ``gating`` as transistors at its own corner for 0.35 us and takes the delays and edge times from that run.
     - The logs of ``loop_9mhz``, ``loop_11mhz`` and ``gating``, which print the delays that they used.
   * - X5
     - The CPU estimate of a twin run assumed fewer timepoints without showing it.
     - moderate
     - A twin run at slow_cold was timed before the rest was built on it, and the README keeps a CI budget per bench with the wall time on 8 and on 2 cores.
     - The CI budget in the README.
   * - V1
     - The comparator offset row is measured on the ``vhi`` comparator alone, so a mismatch or kickback problem of ``vlo`` or ``vmid`` would go unseen.
     - serious
     - ``comparator_offset`` searches all three comparators in each mismatch sample. One trial strobes three times, three clocks apart, with ``vsum`` stepped from the ``vhi`` level to the ``vmid`` and ``vlo`` levels through 1 kOhm, and each search keeps the gap that its own tap saw at its strobe. The ``vhi`` decision stays the first after settled taps, and it gives the row, ``offset_mv``. The others follow the kickback of the strobes before them, as in the loop.
     - ``comparator_offset``, 30 samples at tt, prints ``offset_lo_mv``, ``offset_mid_mv`` and ``offset_mv``. The sigmas are in the README.
   * - V2
     - At release ``vlo`` sat 7 mV (tt) and 17 mV (slow_cold) higher in the 9 MHz run than in the 11 MHz run. The count of 16 input periods ended 150 to 170 clocks after ``pd`` fell, and the tap, after sharing charge with ``vsum``, had not recovered by release (W4).
     - serious
     - The logic counts 8 input periods (70 clocks or more is below 9.6 MHz, 63 or fewer above 10.6 MHz), so the preset moves 109 to 124 clocks before ``ready`` at 9 and 11 MHz.
     - Icarus logic test: the preset must move at least 100 clocks before ``ready`` in every lock case; with 16 periods it failed at 34 clocks (9 MHz) and 60 clocks (11 MHz). The loop benches print the taps at release, compared in the README.
   * - V3
     - Nothing showed that ``vsum`` stays inside the 0.30 to 0.78 V range that the sources are designed for once the loop runs.
     - serious
     - The loop benches print the lowest and highest ``vsum`` after release.
     - ``vsum_min_v`` and ``vsum_max_v`` of ``loop_10mhz``, ``loop_9mhz`` and ``loop_11mhz``, every corner that each runs, in the README.
   * - V4
     - The leak budget is now 4 fC/V of ``vsum``-dependent charge for all sources together, and nothing printed the sources' share.
     - moderate
     - ``benches/lib/pulse.tcl`` prints each source's slope, the change of its packet charge (on value over the on-time, 4 clocks for I_p and 3.5 for I_n, plus the charge at turn-on and turn-off) between ``vsum`` 0.30 and 0.78 V, with the restoring sense positive. The I_n figure is the worse half.
     - ``ip_pulse.slope_fc_per_v`` and ``in_pulse.slope_fc_per_v`` at every corner; their sum is set against the budget in the README and in ``signoff/pending``.
   * - V5
     - The two halves of ``isrc_n`` were written out twice, line by line, so the layout and the schematic had no single source for a half.
     - moderate
     - ``isrc_n_half`` is one subcircuit, used twice in ``isrc_n``. The layout draws it with one procedure, once mirrored.
     - LVS of the drawn core in ``signoff/core.toml``.
   * - V6
     - The three loop decks repeated the same ``.control`` body line by line, so a change to the saved nodes or the table could reach one deck and miss another.
     - moderate
     - The decks share ``benches/include/loop_run.sp`` (the run and the taps at release) and ``benches/include/loop_table.sp`` (the table for the figures). ``loop_10mhz`` measures the supply current between the two.
     - ``loop_9mhz``, ``loop_10mhz`` and ``loop_11mhz``, and the development decks of ``make loop-sweep``.
   * - V7
     - A loop run at 10.8 MHz and slow_cold stopped 94 ns after release with "Timestep too small ... cause unrecorded", during a falling input edge, and one at 10.5 MHz stopped the same way 0.58 us after release. On the linear input ramp the step grew to 0.4 ns across the switching point of the ``fin`` receiver. Newton then diverged through FF_in until its PSP devices returned NaN, and every retry started from that NaN. Any loop row could have stopped the same way after a change to the netlist.
     - serious
     - The input source is the same trapezoid as a PWL with a breakpoint every 0.25 ns along each edge (``benches/include/bench_supply.sp``). No accuracy setting changed. The 9 MHz slow_cold run gave the same figures with and without it.
     - ``make -j6 loop-sweep``: 9.5, 10.5 and 10.8 MHz at slow_cold, with ``gating`` as transistors and as the twin, recorded in ``doc/twin.md``.
   * - V8
     - On the first extracted core the sources missed their settling rows (I_n 32% short 8 ns after turn-on at tt, I_p 1.1%). The switched source node carried 30 fF of wiring against the 5 fF estimate, and inverter outputs and select inputs ran beside the bias lines (up to 3.7 fF), so every switching kicked a bias line.
     - serious
     - The steering switch and clamp moved next to the main source (source node 6.7 to 7.9 fF), and the bias lines were routed apart from every switching net with supply tracks between. I_p and I_n turn-on then met their rows. I_n's residue after turn-off did not move (0.60% at tt and 0.85% at slow_cold on the extracted core, against 0.5%), and the schematic with the extracted capacitances added stays under 0.06%, so ``in_off_settle`` is missed on the extracted core and stands in ``signoff/pending``.
     - ``ip_pulse`` and ``in_pulse`` on the extracted core at every corner; ``doc/notes/core_extraction.md``.
   * - V9
     - On the first extracted core no comparator decided correctly at 1 mV overdrive: the layout's asymmetries (drain, tail and strobe couplings a few tenths of a femtofarad apart) gave each a systematic offset of 2 to 6 mV.
     - serious
     - The comparator was redrawn symmetric about its centre line, with shields beside the drain and latch lines; most p and n couplings agree within 0.05 fF.
     - ``comparator`` on the extracted core at every corner; ``doc/notes/comparator_layout_offset.md``.
   * - V10
     - The model bench measured the summing capacitance at 3.02 pF (tt), 3.30 pF (slow_cold) and 2.73 pF (fast_hot): the comparator filters add 0.95 pF to ``vsum``, so k is 0.55 to 0.81 of nominal in place of 0.8 to 1.3.
     - moderate
     - As Z1. The filters stay, since they hold the kickback offset down, and the main capacitor was cut so that the whole summing capacitance, filters included, sets k (``doc/notes/summing_capacitance.md``).
     - ``model`` at every corner, and ``make snr-carrier``.
   * - W1
     - The SNR budget quoted a floor while the row judges the worst of 8 input phases, and the behavioural loop already puts slow_cold at 79.9 dB before circuit noise.
     - serious
     - The plan budgets the worst phase and requires every change that moves the SNR to be checked at a second carrier.
     - ``model`` at every corner prints ``snr_db``, the worst of 8 offsets of the first input edge over a clock (Y2), and ``snr_median_db``; ``make snr-carrier`` gives the SNR at five carriers from 9.2 to 10.8 MHz, shown in the datasheet. The row is met at every corner since Z1 (``doc/notes/snr_slow_cold.md``).
   * - W2
     - The CPU budget left out the extracted core and the model inside the loop benches.
     - moderate
     - The 9 MHz slow_cold run is timed on the extracted core in CI, and the README keeps the CI budget.
     - The CI budget in the README. In the 8-core CI run at c836b8a, ``loop_9mhz`` at slow_cold on the extracted core took 20.6 minutes, 1.1 for its delay run and 19.5 for the loop; run alone at the same commit it took 22.8 CPU minutes. On the schematic it took 10.8 minutes on one core of the 2-core run at d64aa21. The whole CI would take about 190 minutes on 2 cores, which stands in ``signoff/pending`` (``loop_run_time``).
   * - W3
     - A 50 kS/s decimator output puts its Nyquist frequency at the band edge.
     - serious
     - Decimate 20-fold to 100 kS/s, flat to 25 kHz and stopping from 75 kHz.
     - ``rtl/groft_decimator.sv`` against ``model/decimator.py`` bit for bit in ``tests/decimator.test``; ``model`` prints the SNR of the filter's output (``snr_decimated_db``) beside the code stream's.
   * - W4
     - The count of 16 input periods ends too close to ``ready`` for the preset tap to settle.
     - moderate
     - As V2.
     - As V2.
   * - W5
     - The model and the transistors need not share their first Carry events, and one differing decision moves the mean code by up to 0.25 code.
     - serious
     - Model noise off in these runs, the measured delays in, the first input edge after release mid-clock, and the preset tap settled (V2).
     - ``model_agree_9mhz`` and ``model_agree_11mhz`` at every corner. The model takes the tap at release and its return from a block run (Z4), and the loop benches print the number of first Carry events that the two share (``model_shared_events``).
   * - W6
     - The model's capacitance was never measured.
     - moderate
     - C comes from the ramp of a known current on the core at each corner.
     - ``model`` and the loop benches measure C on the extracted core at their corner (``model_c_pf``), with the filter capacitance and time constant from the same ramp; V10.
   * - Y1
     - The comparators' input filters (10 kOhm on 0.3 pF each, three on ``vsum``) are part of the summing capacitance, since their 3 ns time constant is short against the 12 ns clock. The model measured 3.02, 3.30 and 2.73 pF in all, so k was 0.66, 0.55 and 0.81 of nominal at tt, slow_cold and fast_hot, and the SNR 81.3, 75.4 and 83.6 dB.
     - serious
     - As Z1.
     - ``model`` prints ``loop_gain``, k over nominal from its measured C, I_p and taps, at every corner: 1.255 (tt), 1.044 (slow_cold) and 1.538 (fast_hot) in the CI run at d4f484c.
   * - Y2
     - The 8 input phases of the test signal were eighths of the carrier period, which at 10 MHz fall 1.05 clocks apart, so modulo the clock all eight lay within 0.35 clock. The slow_cold figure moved from 75.4 to 86.3 dB with a half-clock shift that no phase tried, and tt gave 78.96 dB over eighths of a clock against 81.31 dB over the carrier-period phases.
     - serious
     - The 8 phases move the first input edge by j/8 of a clock period, in the ``model`` bench and in ``make snr-carrier``.
     - ``model`` at every corner; the tests ``phases-1`` to ``phases-4`` of ``tests/model_params.test`` (the 8 first edges fall on every eighth of the clock, eighths of the carrier period do not, and a wrong phase count fails).
   * - Y3
     - The model took the comparators' offsets as zero.
     - moderate
     - Each comparator's trip point against its tap comes from a block run on the extracted core at the corner, in the ``model`` bench and in each loop bench that runs the model, and the model takes it.
     - ``model``, ``loop_9mhz`` and ``loop_11mhz`` print the trip points they used: 0.30 to 0.81 mV above the taps over the corners in the CI run at d4f484c.
   * - Y4
     - ``bash .ci/run`` in a clean clone took 228 CPU minutes by ``time`` (2629 s on 8 cores), so a 2-core machine would need at least 115 minutes, against CI's 120.
     - serious
     - As Z2. The levers (merged-finger extraction, a shorter offset bench, faults on short benches) are not taken yet.
     - The CI budget in the README, from ``time``; ``loop_run_time`` in ``signoff/pending``.
   * - Y5
     - No planted circuit fault moved a figure of the model out of its row: each slip tried was followed alike by the transistors and the model.
     - moderate
     - ``fault_circuit_model`` draws the four units of the main summing capacitor at their old 18.2 um plates while the schematic has 9.7 um ones, so the extracted core carries about 3 pF in all and k falls to about half its design value.
     - ``fault_circuit_model``, caught by ``snr`` at every corner in the CI run at d4f484c (76.11 dB at slow_cold to 79.56 dB). The ladder slip with the taps twice as far apart, tried first, stopped the model bench's trip search at slow_cold before any SNR, so it was not kept.
   * - Z1
     - With 2 pF in all, k would be about 0.83 of nominal at slow_cold, where the behavioural loop gives about 80 dB over clock offsets, so the row would pass or fail by chance.
     - serious
     - The design point moves to the slow corner: the main summing capacitor is four 0.143 pF units (0.57 pF), about 1.6 pF in all at tt with the filters, so k lies between 1.0 at slow_cold and 1.6 at fast_hot. I_p, I_n and Delta are unchanged. This departs from the specification's 2 pF (README, departures).
     - ``model`` at every corner: 82.89 dB (tt), 81.94 dB (slow_cold) and 86.39 dB (fast_hot), worst of 8 offsets, in the CI run at d4f484c.
   * - Z2
     - The CPU budget rested on spans of run folders on a shared machine, which overstated the cost nearly three times.
     - moderate
     - The budget is kept from ``time`` and from each run's own CPU time.
     - The CI budget in the README.
   * - Z3
     - With the main capacitor cut and the taps left at 0.67 pF, the comparators' kicks would move ``vsum`` (three kicks) and a tap (one kick) apart by up to 1.1 mV within a decision, and a bench that drives ``vsum`` through 1 kOhm would not show it.
     - moderate
     - Each tap's capacitor is a third of the main summing capacitor (0.19 pF). The ``comparator`` and ``comparator_offset`` benches release ``vsum`` from its source before each strobe, so it floats on its own capacitance as in the loop.
     - ``comparator`` at every corner and ``comparator_offset`` at tt: decisions at 1 mV in 0.66, 1.19 and 0.50 ns and an offset sigma of 4.48 mV in the CI run at d4f484c.
   * - Z4
     - With 0.67 pF taps the ladder's slowest mode took 0.85 us at slow_cold, so the preset tap lay 6 to 10 mV off at release, and the model started from the settled tap.
     - moderate
     - The smaller taps of Z3 shorten the recovery, and the model takes the tap at release and its recovery (amplitude and time constant) from a block run of the same preset move at the count's timing.
     - ``model_agree_9mhz`` and ``model_agree_11mhz`` at every corner: ``model_error`` 0 at every corner in the CI run at d4f484c, with the tap just after release 3 to 8 mV under its settled value and a return of 53 to 71 ns, both from the block run.
