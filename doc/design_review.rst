Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases through it by hand. A second reading of the plan added four cases, which we checked with the shortest simulation that could show each. Each row gives the failing case, its severity, what was done, and the test or run that covers it now. "Run" names a bench of ``signoff/auccfd.toml`` and the corner it ran at.

.. list-table::
   :header-rows: 1
   :widths: 22 28 10 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The CFD ladder is not a delay line
     - With an Elmore delay of 2.9 ns and f = 0.3, the 2 fC crossing fell at 2.1 to 2.8 ns, the underdrive was 1.6 to 2.0 mV and the slope 3.4 mV/ns, so no threshold fitted between noise and underdrive.
     - Blocks walk
     - f = 0.5 as a MIM ratio, Cf = 80 fF, targets of 3.0 to 4.5 ns crossing, 3.5 mV underdrive, 3.8 mV/ns slope and 0.4 mV filter noise.
     - ``walk`` prints crossing time, 2 fC underdrive and arming lead; ``jitter`` row.
   * - The reset transistor cannot carry 700 nA
     - At ss_cold a PMOS reset has 0.05 to 0.15 V of overdrive; sized for 700 nA the 2.4 fC crossing moved 190 to 420 ps, sized for 300 kohm it saturated and ``pa`` ran to the rail.
     - Blocks leak_walk and linearity
     - A slow servo sinks the leakage at ``in``; the reset carries only the signal at about 1.2 Mohm.
     - ``leak_walk`` row, ``servo_pm`` row, ``function`` at 700 nA with lowest ``pa`` and gain change printed.
   * - Unshaped ENC exceeded 250 e-
     - kT/Cf of 137 to 146 e- at 100 fF plus over 200 e- of series noise gave 253 to 270 e-.
     - Blocks enc
     - Cf = 80 fF, 180 uA input branch, slower rise; the definition and the 250 e- limit stay.
     - ``enc`` row.
   * - Arming could not lead the 2 fC crossing
     - ``pa`` passes 1 fC at 1.2 to 1.4 ns and three slow stages needed 40 to 110 uA.
     - Blocks walk
     - Later crossing (finding 1), at least 35 uA for the comparator, 0.1 uA DAC unit into 10 kohm, lead of at least 0.5 ns.
     - ``walk`` prints the arming lead at 2 fC; walk at 2 fC.
   * - The offset loop injected into a node with no DC path
     - ``dn`` returned to ``pa`` through about 1 Gohm: a pole near 1.6 kHz gave about 1 degree of margin and the pair's current settled the post-amplifier 0.3 V off.
     - Blocks the operating point
     - The loop's current goes into the first stage's rppd loads with matched sinks; the filter outputs are AC coupled at a fixed common mode.
     - ``offset_loop_pm`` row.
   * - A leakage step in the function bench fires a hit
     - Switching 700 nA on slews ``pa`` like a 2 fC signal.
     - False failures
     - The function bench starts from an operating point that holds 700 nA and never switches leakage.
     - Structure of ``benches/function.sp``.
   * - A trim search on a crossing measure reads a silent trial as fired
     - A failed ``meas ... when`` keeps its old value, so the search keeps every later bit and ends near code 31.
     - Blocks walk
     - Each trial decides on the largest ``v(arm)`` after a fresh start.
     - ``tests/test_trim.py`` runs the benches' search on a stand-in whose switching code is known.
   * - CI time was underestimated
     - 3.9 ms a step for 150 PSP devices made a 1.8 us run at 10 ps steps cost about 700 s.
     - Costs time
     - Short transients from the operating point, growing steps, saved nodes only, 5 walk samples.
     - CI time recorded in the README.
   * - The 20 fC swing is 278 mV, not 220 mV
     - At ss_cold with Cf at -10%, 20 fC pulls ``pa`` from 0.53 V to 0.252 V, where a sink needing 0.25 V compresses the pulse, and no row checked linearity.
     - Blocks linearity at ss_cold
     - The swing is budgeted at 278 mV and the load's cascode pair is sized to stay saturated down to about 0.20 V; ``function.ok`` fails when the gain at 20 fC differs from that at 2.4 fC by more than 3%.
     - ``function`` at every corner: gain change 0.2 to 2.2%, lowest ``pa`` 266 mV at ss_cold.
   * - The strobe edge that samples the caught arm edge also clears it
     - The search clock passes an inverter and a tree after the falling strobe while the clear acts at once, so a routed netlist can read 0 on every bit and end at code 0; RTL simulation can't show it.
     - Blocks trim after the flow
     - Two catch flip-flops take turns; the one sampled at a strobe edge is cleared only by the phase register that moves on that same edge, so the clear always follows the sample by a register delay.
     - ``tests/test_trim.py`` in d_cosim; the flow's hold check on this path is not built yet and stands in the pending list.
   * - Leakage noise breaks the zero-crossing threshold budget
     - Shot noise of 700 nA through 1.2 Mohm and 80 fF adds about 0.47 mV at the filter output, so the 2 fC margin falls to about 2 sigma.
     - Loses 2 fC hits at 700 nA
     - Open. The threshold is already low (40 mV at the discriminator input, about 1.6 mV at the filter output), but the margin is 3.0 sigma at tt against the 4 sigma we require; the underdrive or the comparator's speed has to grow.
     - Project row ``zcd_noise_margin`` from the ``margin`` bench: .noise at 700 nA with the servo sink in the circuit, plus the leakage's shot noise through the input's transfer; listed as pending.
   * - The servo phase margin row states no leakage
     - The sink's gm grows with leakage, so a bench without leakage reports nearly 90 degrees while the loop at 700 nA crosses near the reset pole.
     - Blocks servo_pm within range
     - A degenerated sink flattens the gm; the ``loops`` bench sweeps 0, 7, 70, 300 and 700 nA and reports the lowest margin.
     - ``servo_pm`` row at every corner: lowest 83.9 degrees (ss_cold, 700 nA).

Review of the first cut
-----------------------

The landed first cut was read as netlists, benches and CI waveforms by a reviewer with no part in it. Each finding below has the run or test that shows it; "run" names a bench of ``signoff/auccfd.toml`` and its corner.

.. list-table::
   :header-rows: 1
   :widths: 22 28 10 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The servo's overshoot after a large charge blinds the pixel to the next small one
     - tt, 700 nA: 20 fC, then 2 fC 1.5 us later. ``pa`` sat 5.2 mV above its baseline and the second 2 fC hit came 1.40 ns later than a lone one.
     - Blocks function at 700 nA
     - The servo integrator holds while ``arm`` is high and about 200 ns after, by steering its 10 nA tail to a dump; ``arm`` comes in through 24 fF with a 15 nA bleed from ``ib_fb``, so a hold never outlasts about 1 us (the operating point and power-up never see a stuck hold). ``pa`` is now within 0.33 to 0.77 mV of its baseline after 1.5 us. That left the filter outputs with about 1 mV from the pulse in their pseudo-resistor chains and the offset loop's filter 1.3 mV off, and the second hit 1.35 to 2.19 ns late with the extracted core. The post-amplifier now takes ``arm``: for 0.61 to 0.78 us after it falls, a switch across each filter chain lets the offset loop settle in about 100 ns and take both out (doc/notes/cfd-recovery-after-large-charge.md). The lone 2 fC charge of the bench now comes 1.5 us after the 2.4 fC one, not 0.5 us, so that it is isolated.
     - ``function`` (2 fC alone and 1.5 us after 20 fC, ``recovery_shift_ps``, at most 800 ps, in ``function.ok``) at every corner with the extracted core; ``csa_block`` prints ``residue_mv``.
   * - The benches' trim search can reuse a stale verdict
     - A trial whose measure failed read the previous trial's verdict from the const plot, and one whose transient stopped early still returned the maximum of the part that ran (an aborted trial at code 8 read 1.2 V, and the search ended at 7 against 12).
     - Wrong trim with a passing walk
     - Every verdict starts at -1, the end time of each transient is recorded, and each trial is written to a record that the walk and leakwalk posts replay. They fail on a failed measure, an early stop, trials out of order, a final code the trials do not give, a missing record, arm high before the strobe of a silent trial, or a final code whose arm already rests high. A code whose threshold lies below the resting input counts as fired.
     - ``tests/test_trim.py`` runs the search on a stand-in that aborts at codes 8 and 14 and rests fired at 8 or 12; ``tests/test_post.py`` covers the record.
   * - The arming trim range does not hold the comparator's offset
     - Over the 20 CI walk runs the 1 fC code spread from 0 to 27 (nominal 7 to 10 at tt, 3 at ff_hot); two samples sat at code 0 and one 2 fC charge never armed.
     - Blocks walk
     - Cascoded DAC units (their drift with corner set most of the nominal spread), the signal input resting nine units below the follower, an 18k reference resistor (LSB about 0.16 fC), a larger input pair and hysteresis as a charge step. Nominal codes 13 to 18 over the corners; the lowest arming lead over the 20 walk runs is 0.68 ns (run of commit 0e8042a). The offset itself is not shown to be smaller over five samples.
     - ``walk`` prints ``trim_code`` and ``arm_lead_2fc_ns``; project row ``arm_lead`` (at least 0.5 ns, five samples, every corner); ``arm_block`` prints the offset.
   * - The discriminator's offset and delay set the walk under mismatch
     - ss_hot sample 3: the 2 fC hit 0.44 ns after its crossing and the larger ones 1.4 ns after (1099 ps of walk); ss_cold sample 3 lost its 2 fC hit.
     - Blocks walk
     - First-stage loads raised to 37.5k (gain about 4.5), so the later stages' offsets count less; second stage and converter at 16 uA with a wider mirror, so the chain fires with 10 fF of wiring on each inner node. A push-pull converter that took 20 fF broke the pixel's operating point and was not kept.
     - ``zcd_block`` prints threshold and return point over the samples; project rows ``zcd_threshold`` and ``zcd_offset`` (1.5 to 2.0 mV rms on the extracted cell); ``walk`` at every corner over five samples, 52 to 759 ps with every charge hitting (run of commit 0e8042a).
   * - ENC misses at every corner, with the reset as the largest term
     - 263 to 333 e- over the corners; the PMOS reset alone is 1.36 kT/Cf with the kit's noise coefficient.
     - Blocks enc
     - Open after three attempts (bias-line filters, more input current, an NMOS reset with its gate coupled to ``pa``), each recorded in ``doc/notes/csa-reset-noise.md``.
     - ``enc`` row at every corner; listed as pending with its figure.
   * - The trim logic counts arm edges outside the strobe and misses a resting arm
     - With every strobe silent and one stray arm pulse in the low part of each strobe period, the search ended at code 15 (K = 1) or 31 (K = 3 and 8) in place of 0. A code whose threshold lies below the resting input holds arm high with no edge inside the strobe; at K = 8 the search then ended at 0 where the answer was 15. In the function bench at ff_hot, arm rose 216 ns after the code moved to 8, while the strobe was low.
     - Wrong trim code
     - A catch flip-flop sets only while the strobe is high and holds until its clear, and a flip-flop on the rising strobe edge samples a resting arm. The function bench trims to 15 at ff_hot and 16 at tt with the fix, as before.
     - ``logic`` bench (Verilator, 2745 checks, rows ``logic_bench`` and ``logic_reset``) with stray-edge and resting-arm cases; planted fault ``trim_tie_drops_bit`` for the K/2 tie.

Review of the drawn core, model and logic
-----------------------------------------

The landing with the drawn core, the model, the trim logic's flow and the datasheet was read as netlists, layout, benches and CI waveforms, and the plan for noise was read again by hand. Each finding below has the run or test that shows it; figures are from the CI run named in the README unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 28 10 22 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ENC misses at every corner because the budget left out the PMOS noise coefficient in the input device as well as the reset
     - ff_hot: 322 e-. The PMOS reset alone is about 173 e-, and the series and load noise, nearly all from PMOS devices with a coefficient of 1.85, about 270 e-. More input current gave 270 to 276 e-.
     - Blocks enc
     - NMOS reset (coefficient 1.0) whose gate is a diode drop above the replica level and follows ``pa`` through 28 fF while the charge arrives; 2.1 kohm under the steal and its reference; 25 uA more in the input device from the steal; 3 pF on the load's bias line; longer cascode bias diodes; an 85 fF load at ``pa``, sized by the jitter it costs; the servo at rest with no leakage so the reset and sink carry no DC current. Noise tables by device at ff_hot for each step in ``doc/notes/csa-noise-budget.md``.
     - ``enc`` row at every corner; ``make noise-table CORNER=ff_hot``.
   * - Jitter and walk are set by the slow chain after the filter
     - ss_hot sample 4: the filter's crossing moves 0.12 ns from 2 to 20 fC, but the hit follows it by 3.06 ns at 2 fC and 2.23 ns at 20 fC (708 ps of walk), and the same slowness gave 155 ps of jitter at both hot corners.
     - Blocks jitter at the hot corners
     - Post-amplifier first stage at 22.5 uA a side into 16k; discriminator first stage at twice the current into half the load, a doubled converter sink and wider gates after it, its mirrors on a filtered copy of ``nb_disc`` so that its firing no longer slows the arming comparator; datasheet delay code 1, the only code that keeps the noise margin at 4 sigma with the jitter under 150 ps (``doc/notes/chain-speed.md``, ``doc/notes/delay-code.md``). The chain delay is 2.2 to 3.3 ns against the plan's 1.5 ns.
     - ``walk`` prints ``chain_delay_2fc_ns`` and ``chain_delay_20fc_ns``; ``jitter`` and ``walk`` rows on the extracted core; noise table by device at zp - zn in ``doc/notes/chain-noise-table.md``.
   * - A charge inside the post-amplifier's settling window mistimes the hits after it
     - The function bench at tt: the trim checks' strobes inject inside the window that the first check opens, and the 2.4 fC charge that follows comes 0.4 ns later than a lone one.
     - Rate-dependent timing error
     - The window now ends slowly after ``arm`` falls, ``arm`` shuts an open window at once, and its timing sink sits on a bias branch of its own, which ``arm`` no longer kicks (``doc/notes/postamp-window-charges.md``).
     - ``window`` bench (2.4 fC at three times across the window after 20 fC and two after 2.4 fC, and 1.5 us later), project row ``settle_shift`` at most 100 ps at every corner.
   * - CI will not fit a 2-core machine once the column is in
     - 167 CPU minutes before the column, which adds about 60.
     - Landing fails on time
     - The walk and leakage-walk charges, the model's transistor runs and the yield bench's preamplifier pulse at 40 ps steps, each checked against its earlier step; the discriminator block bench's timing cases in a bench of their own that no pixel row runs; the power-up bench at 50 ns with an ideal supply ramp and 1 pF on each bias line, where it had stopped on time steps (``doc/notes/bench-time-steps.md``). A faster operating point (source stepping alone) was tried and not kept. The column's own budget is left to the column.
     - ``.ci/run`` on a clean clone of 36557d3 under ``/usr/bin/time -v``: 160.0 CPU minutes and 23 min 17 s of wall time on 8 cores (209 CPU minutes for the pixel's configuration alone before). The figure moves with the machine: 174.8 and 204.0 CPU minutes in two runs of the same benches before the trim search's operating point went, 185.1 in one after. Written in the README.
   * - A load capacitor at ``pa`` with gm held does not lower the noise at a given rise
     - With tau = Ctot Cout / (gm Cf) the series term times tau is gamma kT F Ctot^2 / gm, so a MIM load slows the rise by the factor by which it cuts the noise power.
     - The plan's lever could not close enc
     - The levers used are gamma (NMOS reset), F (steal degeneration, bias lines) and gm; the 85 fF load is a deliberate trade of rise for noise, sized so that jitter at ss_hot stays under 150 ps.
     - ``enc`` and ``jitter`` rows; noise tables by device.
   * - A mismatch sample mistimes its 2 fC hit
     - tt, 24 samples: one 2 fC hit 1.0 ns early; offset 14.2 mV rms.
     - Blocks walk
     - Not mended: 5 mV rms with cascoded pairs still lost 2 fC hits.
     - ``zcd_fire_spread``, ``zcd_offset`` (pending); ``make mismatch``.
   * - The walk row was printed as met, over five samples
     - 24 samples: tt walks 1011 ps; ss_cold and ss_hot lose a 2 fC hit; ff_hot fires early.
     - Row misread
     - Own table row, missed.
     - ``mismatch_walk`` (pending); ``make mismatch``.
