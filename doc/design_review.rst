.. ==============================================================================
.. design_review.rst    findings against the plan and their cover
.. ==============================================================================

=================================
limenrx design review findings
=================================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case.
The table lists the case, its severity, the fix taken into the design and the
row or run that covers it. Rows named in the last column are rows of the
receiver configuration, either locked or the project's own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The board's series inductor ties rf_in to the source at DC, so the
       self-biased gain NMOS sits at 0 V and the mixer has no current.
     - Critical
     - On-chip MIM DC block at rf_in ahead of the gain-stage gates and the
       feedback tap, inside the 80 fF input budget.
     - ``gain_nmos_on`` and ``g_at_ref`` (rf_noise operating point), the
       chain at every corner
   * - R2
     - With 85 dB from the port to the IF output, the receiver's own noise
       (0.17 to 0.39 V rms) captures the limiter and '0' reads as '1'.
     - Critical
     - Port to IF output of 61 to 65 dB, with mixer conversion near -14 dB
       and 45 dB of IF gain.
     - ``noisy_zeros`` and ``if_output_noise`` (chain with seeded port noise
       at tt)
   * - R3
     - A source-coupled detector steps by about 0.11 V at ff with low
       res_high_po, equal to the slicer trip.
     - Major
     - Stage 5 at twice the tail current, and a slicer threshold from a
       res_high_po replica at half the smallest step.
     - ``detector_step`` (envdet_step, every corner)
   * - R4
     - With a fixed bias current the IF gain falls from 46 dB to about 35 dB
       at ff, 70 C.
     - Major
     - Constant-gm reference on res_high_po for the IF tails, so stage gain
       is a resistor ratio.
     - ``if_gain`` at every corner, ``if_gain_floor`` and ``if_gain_ceiling``
       with the goal ``if_gain_spread_db`` (4 dB at most)
   * - R5
     - At ss, 0 C, 1.62 V the detector output leaves no room for a slicer
       tail.
     - Major
     - Stage 5 coupled to the detector through MIM caps to vb_det, followers
       with bodies on sources, a weak-inversion PMOS slicer pair.
     - ``slicer_tail`` (slicer_op, every corner), the chain at ss_cold
   * - R6
     - Node g set by the difference of two mirrored currents moves by 10 to
       160 mV, and the transconductor falls into triode on every '1'.
     - Major
     - A servo holds node g at vg_ref by trimming the PMOS gate.
     - ``g_loop_stability``, ``g_burst`` (mixer_conv, every corner)
   * - R7
     - A 1.5 kohm mixer load carries a 0.3 V LO square wave into stage 1.
     - Major
     - MIM filter caps across the IF loads and a lower load.
     - ``lo_leak`` (LO at stage 1's gates, every corner)
   * - R8
     - Devices sized for 250 uA give 93 to 102 fF at rf_in, above the 87 fF
       the match allows.
     - Major
     - The gain stage is sized from its input capacitance.
     - ``input_cap`` and ``input_match`` (rf_input, every corner)
   * - R9
     - The search's first probes run the ring at 4 to 6 GHz. A prescaler
       that skips edges there reads half the frequency, and the search ends
       at a wrong code with no cal_fail.
     - Critical
     - The prescaler divides by 16 over each corner's whole ring range, and
       the counter has 13 bits and saturates.
     - ``prescaler_range_low`` and ``prescaler_range_high``; the chain's
       search reads each code through the simulated prescaler
   * - R10
     - 512 separate transients and a chain with its own sweep break the CI
       time budget.
     - Major
     - lo_sweep is one continuous transient, and the chain simulates only
       the codes that the search asks for.
     - Run times printed by each bench and recorded in the README
   * - R11
     - A ring topping at 2412 MHz or starting at 2418 MHz raises cal_fail,
       and the next code after 511 wraps to 0.
     - Major
     - cal_fail only when the kept count lies outside 2405 to 2425, and the
       next code saturates at 511.
     - ``search_top_2412``, ``search_start_2418``, ``search_top_2400``
   * - R12
     - The ss and ff sections keep res_high_po typical, so a die with low
       resistors at ff could have every code above 2.425 GHz.
     - Critical
     - The locked corners pair ss with high and ff with low res_high_po and
       MIM, so every sweep already carries the resistor spread.
     - ``lo_window``, ``lo_step`` at ss and ff corners
   * - R13
     - Sampling data 250 ns after the bit centre is the instant of the next
       source edge, so a 120 ns wide isolated 1 passes.
     - Major
     - A bit counts as an error unless data holds its value without a break
       from 200 ns after the bit starts until it ends.
     - ``chain_decode_typ``, ``chain_decode``; the bit decision's tests
   * - R14
     - With a capacitive load the gain stage's output is in quadrature, so
       Cgd adds w Cgd A of input conductance and the 11 kohm input the match
       needs falls to about 2 kohm.
     - Critical
     - The feedback resistor is 150 kohm, and a res_high_po load AC-coupled
       to node g holds the output within about 50 degrees of the inverted
       input at a gain near 2.6, so the input stays at 10 to 12 kohm.
     - ``input_match`` (rf_input, every corner), ``rf_noise_figure``

2 Review of the first landing
=============================

The landed circuits, benches and configuration were read again and short
cases were run with ``signoff sim``. Each finding below was shown with a
failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The board match's inductor is lossless. A real 0402 wire-wound part
       (Q 30 at 2.44 GHz) costs about 2 dB of gate voltage and raises the
       noise figure, and the chain had never run with that loss.
     - Major
     - The board match carries a 24.9 ohm series loss for the inductor (Q 30)
       and 11.9 ohm for the shunt capacitor (Q 100), shared by every RF bench
       and the chain. S11 is now -11.5 to -13.3 dB and the noise figure 3.9
       to 4.1 dB (rf_input, rf_noise, schematic).
     - ``input_match``, ``rf_noise_figure`` and the chain at every corner
   * - R16
     - ``slicer_tail`` was read at rest (0.261 V at ss_cold), while a
       limiting '1' moves the whole tail current through the threshold
       resistor and leaves 0.170 V.
     - Minor
     - The row reads the least headroom over a limiting burst in
       envdet_step. The slicer pair was widened to 80 um, which keeps
       0.228 V at ss_cold and 0.171 V at ss with low resistors (crossed
       corner).
     - ``slicer_tail`` (envdet_step, every corner)
   * - R17
     - The loaded ring moves about 2.1 MHz per mV of supply at tt, so a
       supply change of about 10 mV after the search moves the IF out of
       5 to 50 MHz.
     - Major
     - None within the specification. Supply pushing and the supply window
       after the search are characterised per corner, and a search precedes
       every listen.
     - ``lo_drift`` with the goals ``lo_drift.supply_rise_mv`` and
       ``lo_drift.supply_fall_mv`` (10 mV at least), every corner;
       both goals are pending (6.2 to 15.6 mV rise, 7.9 to 19.7 mV fall)
   * - R18
     - lo_leak held the ring at code 256, which is 2.4 GHz only near the ss
       corners.
     - Major
     - lo_leak searches the code nearest 2415 MHz at its own corner and
       measures the leakage there.
     - ``lo_leak`` at every corner
   * - R19
     - Node g was ready at 959 ns at ss_hot against 1000 ns, missed it under
       mismatch, and the servo's fast mode had 18 to 34 degrees of phase
       margin.
     - Major
     - A power-up phase bypasses the self-bias resistor and adds a large
       servo tail, and a settling phase keeps a smaller one. The servo pair
       has no degeneration and one shared tail, so its offset under
       mismatch is a few millivolts. Every configuration has 51 degrees or
       more, node g is ready in 245 to 561 ns, and in 206 to 714 ns with
       ten mismatch samples at ss_hot and ss_cold.
     - ``startup_margin``, ``mix_start_margin``, ``g_late``,
       ``g_loop_phases``, ``mix_start_mismatch``
   * - R20
     - Any carrier 5 to 50 MHz from the LO on either side reads as '1'.
     - Major
     - None in the design. The datasheet states the level of a second
       carrier that makes a '0' read '1' against its offset from the LO,
       from the model at tt: -61 to -56 dBm from 2 to 80 MHz on either
       side, because the limited IF response is flat well beyond 5 to
       50 MHz (-60.1 dBm at 12.8 MHz above the LO).
     - ``make selectivity`` (model, tt); ``make chain_blocker``, the
       chain at tt with a second carrier 12.8 MHz above the LO at -60.1 dBm
       during the '0' bits, which decoded every bit with no '0' read as '1'
   * - R21
     - The chain's first '0' bit cleared its hold window by 22 ns at
       ss_cold, because the IF amplifier limits for about 0.8 us after the
       LO starts, and failed in a mismatch sample.
     - Major
     - The chain holds both ring phases high in its operating point, so
       both mixer switches conduct and the LO's start does not step the
       IF amplifier. Data stays low from 0 ns at every corner, the pattern
       starts at 300 ns, and the chain prints the recovery time and the
       first bit's margin (500 ns at every corner, whole CI run of commit
       f906e97, IF amplifier extracted). With the phases held apart the
       recovery took 479 to 831 ns (whole CI run of commit 638a582).
     - ``first_bit_margin`` (chain, every corner, at least 100 ns) and the
       chain's mismatch make target

3 Review of the start-up change
===============================

The mixer servo's start-up phases changed the block's topology, so the
change was reviewed against the specification by a reviewer who had no part
in it. Each finding below was shown with a run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a supply ramp of 6 to 15 us at ss_hot, the power-up phase ends
       before the start-up aid has released, at 81% of the supply, and node g
       is ready 1.7 to 2.0 us after the supply reaches 90%.
     - Major
     - Not fixed. With the aid now cut at the end of the power-up phase,
       node g is ready 0.53 us after the supply reaches 90% with a 3 us ramp
       and 2.3 us after it with a 10 us ramp (ss_hot, mix_start with
       ``--at ramp``). The supply must rise within 3 us, and the row stays
       in the pending list.
     - ``mix_start`` at a 100 ns ramp; slower ramps by hand, listed as
       ``startup_slow_ramp`` in the pending list
   * - S2
     - Under mismatch at ff_cold the start-up aid stays weakly on at the
       operating point in 6 of 10 samples and takes node g over (servo loop
       gain 0.07 to 0.10 in place of 29).
     - Major
     - XMe feeds the aid's follower only while fast is low, so the aid
       cannot act after the power-up phase or at any operating point. With
       ten samples at ff_cold the servo's loop gain is 488 to 564 in every
       sample (g_loop).
     - ``g_loop_gain``; g_loop with ten samples at ff_cold, run by hand
   * - S3
     - g_loop, g_loop_fast and rf_stb printed a margin of 180 degrees when
       the loop gain never reached 1, so a collapsed loop passed its
       stability row. A mirror device cut to 0.42/8 at tt still read 180
       degrees.
     - Major
     - The benches print no margin without a crossover, so the row fails,
       and each loop's low-frequency gain is a row of its own.
     - ``g_loop_gain``, ``g_loop_phases_gain``, ``rf_loop_gain``
   * - S4
     - A supply dip to 0 V for 2 us re-arms the power-up phase through the
       timer devices' drain junctions, and a dip to 1.2 V for 1 us leaves
       node g outside 20 mV for 3.1 us, against a comment that said a dip
       re-arms neither phase.
     - Minor
     - The comment now says that a deep dip re-arms the phases and a
       shallow one is recovered by the final loop. No supply-drop detector
       was added, and no bench covers a dip.
     - None yet, listed as ``startup_supply_dip`` in the pending list
   * - S5
     - The servo's offset under mismatch also reaches ff_cold: node g ends 15
       to 233 mV from vg_ref in 9 of 10 mix_start samples, and in rf_noise
       the gain NMOS falls to 91 uA and the noise figure rises to 9.1 dB.
     - Major
     - The servo pair has no degeneration and one shared tail, so node g
       ends within 7.2 mV of vg_ref in every sample at ss_hot and ss_cold and
       within 6.2 mV in rf_noise at ff_cold. The stack current then still
       spread from 70 to 152 uA at ff_cold, because the transconductor
       copied a single replica finger. The replica is now eight fingers at
       eight times the current, and the spread is 111 to 159 uA at ff_cold
       and 112 to 157 uA at ss_cold (rf_noise, ten samples).
     - ``mix_start_mismatch``; rf_noise with ten samples at ff_cold and
       ss_cold, run by hand

4 Review of the third landing
=============================

The landed receiver was reviewed again after the model, the flow and the
datasheet were built. The chain's failure under mismatch was traced to its
own deck's draws, and the receiver was run as a new user would. Each finding
below was shown with a run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The first LO buffer inverters were minimum size (nfet 0.42/0.15 um,
       55 mV of threshold sigma in the kit's model). Under fixed-seed
       mismatch at ss_cold lo_p and lo_n lost their swing, both mixer
       switches were off for 37 to 52% of the period, and the chain
       decoded no '1' in two of three samples.
     - Critical
     - Four inverters a tap, tapering from 0.56/0.84 um by about 1.7 a
       stage, so every node switches in a small part of the period. The
       ring runs 0.6 to 0.9% slower at a fixed code and code 511 still
       reaches 2469 MHz at ss_cold (lo_sweep). Every search of the
       chain's mismatch target now ends in the window, and whether every
       sample decodes is not shown yet (pending list).
     - ``lo_high``, ``lo_low``, ``lo_duty_low``, ``lo_duty_high`` (lo_swing,
       every corner) and their ``_mismatch`` rows (10 samples at ss_cold and
       ff_cold); ``make chain_mismatch``
   * - R23
     - vg_ref spread by -18% to +16% under mismatch at ss_cold, set by a
       0.5/1 um nfet and a 1/1 um pfet mirror.
     - Major
     - The quarter copy of the bench current is four 2.2/1 um N units in
       series and the mirror is 3/3 um. Ten samples stay within 7.2% of
       nominal at ss_cold and ff_hot (bias_op), and vg_ref now follows the
       resistor corner alone (307 to 395 mV over the corners).
     - ``vg_ref_mismatch_ss_cold``, ``vg_ref_mismatch_ff_hot`` (bias_op, 10
       samples each)
   * - R24
     - The chain searched its code on a ring deck and listened on the
       receiver deck, two sets of draws, and the receiver's lo_div drove
       only an inverter, so a prescaler that stopped went unseen.
     - Major
     - The search runs the receiver deck itself with its sources quiet,
       so both runs draw the same devices (vg_ref agrees to every printed
       digit). The receiver measures lo_div during the pattern against the
       search's count, and a search that finds no lo_div edges stops the
       bench. Both runs take a 20 ps step, because at 20 ps against 10 ps
       the receiver's LO read 14 MHz below the count.
     - ``chain_lo_div`` (chain, every corner, at most 2 MHz); a unit test
       that the two decks hold the same devices
   * - R29
     - ``make chain`` on a clean clone stopped at once, because the
       one-bench targets did not build the extracted IF amplifier. The
       chain printed no bits sent or decoded.
     - Major
     - Every target whose bench holds the IF amplifier depends on the
       extracted netlist as a file. The README opens its commands with the
       main job and the tests, and the chain prints the pattern sent and
       the bits decoded.
     - A unit test that runs ``make -n chain`` in a copy of the tracked
       files and checks that the extraction comes before the bench
   * - R30
     - rf_noise referred the port's noise to the corner's temperature, not
       290 K: 0.46 dB low at ff_hot (commits 849e4bd and e3f9e73, IF
       amplifier extracted).
     - Minor
     - F = 1 + total_b / (total_a - total_b) x T / 290 K.
     - ``rf_noise_figure``

5 Review of the LO buffer change
================================

The tapered LO buffers changed the ring's topology, so the change was
reviewed against the specification by a reviewer who had no part in it.
Nominal and mismatch cases of the levels, the duty, the phase of lo_p
against lo_n, the top code at ss, the start-up from the chain's kick, the
prescaler at the top of the range and the LO at the IF amplifier held. The
findings below were shown with runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - No CI row measured the LO levels or duty, so a return of R22 would
       pass CI.
     - Major
     - The lo_swing bench and its rows, nominal at every corner and with 10
       fixed-seed samples at ss_cold and ff_cold.
     - ``lo_high``, ``lo_low``, ``lo_duty_low``, ``lo_duty_high`` and their
       ``_mismatch`` rows
   * - V2
     - The ring block draws about 270 uA more at tt (1035 against 765 uA at
       code 114), about 1.7 times its 600 uA budget.
     - Minor
     - Accepted. The receiver stays within its 2.0 mA limit at tt, and the
       datasheet's current table follows the chain run.
     - ``supply_current`` (chain at tt)
   * - V3
     - The loaded ring runs 0.6 to 0.9% slower at a fixed code, so the
       f(code) tables of the logic's bench and the LO note described the
       old ring.
     - Minor
     - The tables were written again from lo_sweep at the five corners with
       the new buffers (``make lo_tables``).
     - ``search_table_*`` rows (logic), ``lo_window`` and ``lo_step``
