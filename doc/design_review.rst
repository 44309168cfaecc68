Design review
=============

The plan was reviewed before design by reading and hand calculation, working concrete cases
through it. A second review of the plan, also by reading, raised five more cases (S1 to S5). A
review of the first landed tree ran the project's own benches and raised the cases from L1 on.
Each case that held is below with its fix and the test or run that covers it. The results of
those runs are in the README and in the make targets' output folders under ``build/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Plain inverters slow about twice from typical to slow_cold, so a ring centred at 525 MHz
       falls to 250 to 300 MHz and the spread exceeds what 300 to 800 MHz allows.
     - serious
     - About 60% of each ring stage is a ``res_high_po`` into MIM RC, and the ring is centred
       near 510 MHz.
     - ``ring_freq_typ`` and ``ring_freq`` at five corners; ``make crossings`` and the
       ``crossings`` configuration at three crossings.
   * - R2
     - TD0 drove both its sampler and REF, so clk0out came 8 to 20 ps late and the half-period
       row failed at slow.
     - serious
     - Every tap driver has a separate loop output, sized as its main output. REF, MID and FB
       come from TD0, TD8 and TD16 and each sees two standard input gates. The main outputs
       carry only their samplers.
     - ``half_period`` and ``spacing`` from ``loop`` at five corners.
   * - R3
     - A PFD released just after a clk0 edge pairs FB(n) with clk0(n+2) when the line is longer
       than T, and the loop settles at two periods.
     - serious
     - The PFD is released on the MID edge that follows the counted REF edge, which pairs
       correctly for any line delay below 2T once the PFD has left reset. A REF edge that comes
       before ARM has held for the trip delay trips the recovery (S3, L10).
     - ``arming_no_harmonic``, ``arming_function`` and ``arming_lock_time`` (warm wakes from a
       line held at 1.4 to 2.0 periods, at typical in CI); ``make arming`` (wakes armed
       from 0.6, 0.9, 1.1 and 1.4 periods at typical); ``no_harmonic`` at five corners.
   * - R4
     - A pump pulse is never wider than T - D, so a 1 V travel takes 200 to 315 ns with the
       nominal pump alone.
     - serious
     - A boost of three nominal units after a cold start, which ends at the first comparison
       whose DN lead is below an inverter-chain delay (about 0.12 T).
     - ``lock_time`` at five corners; ``make stage-table`` for the line delay against VCTRL.
   * - R5
     - A droop of a few mV during the gated interval moves spacing 15 by 40% to 125% of T/16
       at wake.
     - serious
     - Every switch on VCTRL has its inner node held at VCTRL by the pump buffer while gated,
       and the loop re-arms one REF edge after wake. At fast_hot the buffer's trickle leaves
       HOLD about 0.1 V above VCTRL while gated, and the droop is still under 1 mV.
     - ``wake`` at five corners; ``make hold-leak`` (0.4 nA and 2 nA on VCTRL at slow and
       fast_hot, spacing 15 reported on its own as ``wake_spacing15_err_pct``).
   * - R6
     - A reset PMOS sized for leakage needs 1.5 us to charge 2 pF, so a short RST leaves the
       loop to settle at a multiple of T.
     - moderate
     - RST is held for 50 ns and the reset T-switch settles 2 pF within 20 mV of VDD in that
       time at slow_cold.
     - ``loop`` starts from VCTRL at 0 V at every corner; ``ctrl_reset`` bench.
   * - R7
     - Pump mismatch times the reset width put 4.9% of T/16 into spacing 15, and the stage
       budget left out the pull-ups and tap drivers.
     - serious
     - Pump mirrors of 16 um2 (sink) and 86 um2 (source), tap-driver inputs at least 1 um wide,
       starving devices at 1.4 um2.
     - ``mismatch_spacing_00`` to ``_15`` (20 samples); ``make pump-mismatch``.
   * - R8
     - A starving device split about the array centre puts 2 to 88 um of wire on each
       starving drain, so stages differ by tens of percent after extraction.
     - serious
     - Adjacent stages drawn as common-centroid quads in identical abutted cells, with shorted
       dummies at both ends of both rows.
     - ``node_cap_spread`` in ``signoff/dline.toml``: every kind of stage node within 0.48% over S1
       to S16 (extracted), and ``spacing_spread`` 0.30% to 0.64% on the extracted line alone. The
       ``loop`` runs on the extracted core are not run yet: the core still simulates the schematic
       line (pending list).
   * - R9
     - The two inputs of ``sky130_fd_sc_hd__xor2_1`` differ by tens of picoseconds, so an XOR of
       two taps reads the mean spacing short.
     - moderate
     - Sample the taps with matched flip-flops and XOR the samples.
     - Not built yet: the test logic is on the pending list.
   * - R10
     - In an RTL bench both clocks lie on the time grid, so the sampling phase steps by a fixed
       amount and a coherent tester period reads 0 or 65536.
     - moderate
     - A tester period of m T plus one time unit, and the coherent case run on its own.
     - Not built yet: the test logic is on the pending list.
   * - R11
     - Without TMAX ngspice steps at TSTEP, so a 5 us gated interval takes millions of steps.
     - moderate
     - The loop bench runs as three transients that hand their node voltages on. Lock and wake
       take a 50 ps TMAX with a tight truncation error, which put edges within 0.4% of a run at
       a 5 ps TMAX. The gated interval takes 5 ns, since nothing switches in it.
     - ``make timed``; run times in the README.
   * - R12
     - The line is nearer 2.4 mW than 1.9 mW, so the total approaches the 4 mW limit.
     - moderate
     - Every block is measured against its budget line.
     - ``power_typ``; ``make power`` prints each block's share.
   * - S1
     - With slow cold transistors and low passives the ring speeds up while the line does not,
       so the shortest line delay can exceed one period and the loop never locks.
     - serious
     - The line's shortest delay is held to 0.8 T at every corner and at the crossings.
     - ``line_min`` in both configurations; ``function`` and ``no_harmonic`` in the
       ``crossings`` configuration at ss, 1.62 V, -40 C with low passives.
   * - S2
     - The spacing rows are judged on the schematic line, not the extracted one.
     - serious
     - The extracted line replaces the schematic in ``loop`` at every corner once it is drawn.
     - Not built yet: the line is drawn, but with the extracted line in the core ``line_min`` and
       ``power_typ`` fail (pending list), so the core still simulates the schematic line.
   * - S3
     - After a gated interval long enough for VCTRL to droop below threshold, MID never rises,
       or the line exceeds 2T, and the loop stays dead or locks at two periods.
     - serious
     - If the REF edge after the count arrives before ARM has held for the trip delay, longer
       than the PFD's release, or eight ring periods (line_in) pass after the clear without ARM,
       the lock control raises RSTC for 32 REF edges and runs the cold start. The ring count
       covers a droop that stops REF too.
     - ``lockctl`` bench (recovery with MID held low, and with REF stopped); ``relock_time`` and
       ``relock_function`` from ``relock``, a wake from VCTRL at 0 V, at typical and slow_cold;
       the arming rows, wakes from 1.4 to 2.0 periods at typical in CI.
   * - S4
     - A boosted step from a short line can carry the delay past 2T, after which the PFD pairs
       for a two-period lock.
     - serious
     - The boost ends at the first comparison whose DN lead is below about 0.12 T, so the last
       boosted step starts close to lock.
     - ``no_harmonic`` and ``lock_time`` at five corners and at the slow crossing.
   * - S5
     - Unbalanced multiplexer paths ahead of the sampling flip-flops bias the spacing reading.
     - moderate
     - Sample all sixteen taps in identical flip-flops on one clock buffer and select after
       sampling.
     - Not built yet: the test logic is on the pending list. The test outputs are already
       loaded with one ``sky130_fd_sc_hd__dfxtp_1`` D pin each.
   * - L1
     - The line delay and the lock detection compared FB, a loop output, with clk0out, a main
       output. REF leads clk0out by 28 ps at slow_cold, which biased both by about 1% of the
       period, the whole lock tolerance.
     - moderate
     - The line delay is FB against REF, both loop outputs.
     - ``test_ref_lead_on_clk0_leaves_line_delay`` and
       ``test_line_delay_follows_fb_against_ref`` in the unit tests; ``no_harmonic`` and
       ``lock_time`` from ``loop``.
   * - L2
     - CI took 42 minutes on 8 cores and 148 CPU minutes: the configurations ran one after the
       other, the swapped-pump fault reran the whole lock, gated and wake bench, the locked
       window ran 300 ns past RST and each mismatch sample 200 ns. On 2 cores that nears the
       120 minutes that CI may take.
     - moderate
     - The configurations run side by side, the core stays gated while RST is high, the locked
       window ends where the lock-time limit and the ripple window end, each mismatch sample
       ends at 100 ns, and the swapped-pump fault is judged on the pump bench's
       ``pump_direction`` row. CI then took 19 minutes and 123 CPU minutes, 65% of the same run
       of the earlier tree against an aim of 60% (listed).
     - CI time in the README.
   * - L3
     - At wake the pump's mirror gate buses, floating while gated, restarted unbalanced: HOLD fell
       42 mV and the loop pulled VCTRL 4.6 mV low within 20 ns of enable at slow, and spacing 15
       read 22.5% of T/16 against 12%.
     - serious
     - Every bias branch is cut while gated so the buses keep their values, and a latch keeps
       the steering switches on HOLD until the bias has settled. A BIAS input (CPEN or RST)
       lets the bias settle during the power-up reset, and an nfet on VCTRL cancels the line's
       own gate-charge step at gating and wake.
     - ``wake``, ``gate_step`` and ``wake_step`` from ``loop`` at five corners and at ss,
       1.62 V, -40 C with low passives; ``gated_droop_mv`` printed apart.
   * - L4
     - HOLD sat 14 mV above VCTRL while locked at slow (16.5 mV at fast_hot), so each switch
       event moved about 1.4 fC onto VCTRL, which the loop cancelled with a phase offset of
       about ten picoseconds.
     - moderate
     - A cascoded current-mirror buffer with 2 pF on HOLD and its input's channel charge
       cancelled at gating.
     - ``hold_offset`` from ``loop`` at five corners and at the slow cold crossing;
       ``cp_amp_phase_margin``.
   * - L5
     - At ss, 1.62 V, -40 C with low passives VCTRL locks near 0.94 V, where the DN steering
       nfets had little overdrive, and the mirrors paired unequal lengths; spacing 15 read 12.5%
       there and -6.6% at slow.
     - serious
     - Transmission-gate steering, mirrors of one unit length with integer ratios, and four
       units a side so the loop gain per comparison stays below the chatter seen with eight.
     - ``spacing`` and ``half_period`` from ``loop`` at five corners and at the slow cold
       crossing, ``loop_ripple`` at five corners; ``pump_direction`` from ``cp`` at 0.8, 0.9
       and 1.0 V.
   * - L6
     - Seven mismatch rows read 3.04 to 3.21% of T/16 against 3%. Adjacent spacings correlated
       at -0.31, so single tap drivers, not stages, carried about 60% of the variance, and
       every rising clock starts at a 1/0.15 um nfet with a sigma VT of about 20 mV.
     - serious
     - The tap driver's input nfet at 2/0.15 um.
     - ``mismatch_spacing_00`` to ``_14`` (20 samples at typical); ``power_typ``;
       ``line_min`` in both configurations.
   * - L7
     - Spacing 15 read 7.88% of T/16 in sigma under mismatch against 3%. A gate-offset run of
       the phase detector and pump put 11.1 ps of static-offset sigma on the loop's own
       devices, 62% of its variance on two 0.5/0.15 um input nfets with a sigma VT of 44 mV.
     - serious
     - Input gates of 2/0.3 and 4/0.3 um, paid for by leaving the line's spare loop outputs
       unloaded. The output buffers, flops, hold buffer input pair and pump drivers still
       carry 5.46% of T/16 together (listed).
     - ``make comparison``; ``mismatch_spacing_15`` (20 samples at typical); ``power_typ``.
   * - L8
     - The line's own share of each spacing sigma was not split by device, so the sizes that
       set the mismatch rows could not be chosen. A first gate-offset table read below the
       mismatch run because its bench left the samplers off the taps.
     - moderate
     - ``make mismatch-table`` moves every device of the loaded line by its kit sigma and
       tables each group's share against the mismatch run.
     - ``make mismatch-table``; ``mismatch_spacing_00`` to ``_15``.
   * - L9
     - Powered up from 0 V, the pump's bias stayed at zero current and the loop never locked.
     - serious
     - Bus capacitors to the rail that turns the cascodes on, two start-up followers, HOLD tied
       high in reset.
     - ``powerup`` rows and ``bias_start``.
   * - L10
     - A warm wake from a 1.6 to 1.85 period line locked at two: the next REF edge found the
       PFD in reset, and the recovery missed it.
     - serious
     - The trip waits for ARM delayed past the PFD's release.
     - Arming rows.
   * - L11
     - With the extracted line at the slow cold crossing the loop did not lock within 200 ns;
       the documents named only the shortest line there.
     - moderate
     - Listed with the drawn line's return into the core.
     - ``layout`` entry in signoff/pending.
   * - L12
     - ARM fell on EN and cut short a comparison started just before; the wake read 16.24%.
     - serious
     - ARM falls on MID after done clears; EN reaches the ring later.
     - ``gating_wake``, ``gating_step``.
