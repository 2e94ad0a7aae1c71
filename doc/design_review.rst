Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and working concrete cases through it. A second reading of the plan added the cases S1 and S2. Each row gives the failing case, its severity, the fix, and the test or run that covers it. "Not yet" names the part of the work that will bring the test; such parts are listed in ``signoff/pending``.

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
     - ``loop_9mhz`` and ``loop_11mhz``; Icarus logic test at 9, 10 and 11 MHz. A start-phase sweep on the model is not yet built (logic bench).
   * - R4
     - A stopped input or one far outside 9 to 11 MHz gives a plausible code with no flag.
     - serious
     - The logic counts ``xin`` toggles minus Carry events; leaving -1 to +1, or 12 clocks without a toggle, drops ``valid`` and repeats the start.
     - Icarus logic test (stopped input). The 8 and 14 MHz cases are not yet built (logic bench).
   * - R5
     - The I_n tail after the strobe, start transients and the resistor corner take ``vsum`` over 0.26 to 0.75 V, past the headroom budget.
     - moderate
     - Both cascode sources are designed for ``vsum`` from 0.30 to 0.78 V at 1.08 V.
     - ``ip_pulse`` and ``in_pulse`` at ``vsum`` 0.30 and 0.78 V, every corner.
   * - R6
     - A source that steers its current to a fixed dump node moves up to 1.2 fC of ``vsum``-dependent charge per packet, a leak on the integrator.
     - serious
     - Each drain stays on ``vsum``, and each source is turned off at its cascode source by an auxiliary source and a clamp.
     - Overshoot rows of ``ip_pulse`` and ``in_pulse`` at both ends of ``vsum``. The model's use of the charge is not yet built.
   * - R7
     - Comparator kickback of 6 to 14 fC shifts a tap with 2 pF of decoupling by up to 14 mV.
     - moderate
     - Each tap carries about 0.67 pF, a third of the summing capacitor, so that ``vsum`` and the tap move together. On transistors this did not hold: with three comparators on ``vsum`` the ``vhi`` comparator needed 1.6 to 2.1 mV of overdrive to decide correctly. Each comparator input now has 10 kOhm of rppd onto a local 0.3 pF MIM capacitor, which brought the systematic trip points to 0.08 to 0.19 mV. The filters shift the thresholds while ``vsum`` ramps (about -2.4 mV for ``vhi`` at tt), which the model must take.
     - ``comparator`` and ``comparator_offset`` with the real loads, every corner.
   * - R8
     - At the slow corner (k = 0.099) the SNR floor is about 80 dB, with 19% of input phases below it.
     - serious
     - No fix inside the specified I_p, C and Delta. The row is carried with the smallest margin, and the model reports the worst of 8 input phases with the median.
     - Not yet (model).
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
     - Icarus logic test sweeps the input phase at release. A transistor bench that sweeps it is not yet built.
   * - S2
     - With the internal clock gated by ``run``, a restart during an I_n pulse leaves I_n on, and presets passed through clocked flip-flops never reach their switches.
     - serious
     - Every I_n flip-flop is cleared asynchronously while ``run`` is low, and the preset switches are driven straight from the logic's levels.
     - Icarus logic test (restart). A transistor bench that loses lock during an I_n pulse is not yet built.
