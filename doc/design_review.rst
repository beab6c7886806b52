Design review
=============

The plan was reviewed before design work, and again later from the specification alone.
Each case below was worked through by hand or with the loop model; the last column names
the test or run that covers it now. A case marked *not covered yet* is listed in
``signoff/pending`` or in the notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With an NTF of (1 - z^-1)^2 the 2-bit code clips about 3% of the cycles at -3 dBFS,
       and the ideal SQNR falls to 53 to 59 dB.
     - serious
     - Loop placed for an out-of-band NTF gain near 2. The model chose C_f = 9 pF and an
       effective R_z of 300 ohm, which clip no cycle at -3 dBFS for a spread of 0.78 to 1.35
       around the measured Kvco of 330 MHz/V.
     - ``tests/test_model.py::test_no_clipping_at_minus_3_dbfs`` (413 and 620 kHz tones,
       prints the ideal SQNR)
   * - 2
     - With the selects held at 000 during reset the integrator winds into its rails, and
       at +0.3 V recovery takes 25 to 53 cycles of the 32 allowed.
     - serious
     - Low-Vt transmission gates short voutp to voutn and vgp to vgn while rst_n is low,
       and the selects alternate between codes 1 and 2.
     - ``make reset-release`` (modulator_dc at tt and ss_cold, +0.3 V, release 100 ns and
       1 us after the ramp, extracted VCO), recorded in ``doc/runs/reset_release.txt``. The
       integrator is at most 6 mV at release in all four runs. At ss_cold with the release
       100 ns after the ramp it is 31 mV from its window mean at cycle 16 to 31, beyond the
       15 mV that the loop covers in the window, so that case is missed. That release comes
       before the reference settles at ss_cold (vref_startup, 186 ns), which is the likely
       cause; its waveforms have not been read yet.
   * - 3
     - The 128-cycle mean differs from the input by the change of loop state across the
       window, up to 0.94% FS at +0.3 V with a bad start phase.
     - serious
     - Softer loop of finding 1. Full scale is stated once (0.5 V, 1.5 codes).
     - ``tests/test_model.py::test_window_residue_over_start_phases`` (0.33% FS at the
       measured Kvco) and row dc_typical
   * - 4
     - The untrimmed ring spread (about 150 to 270 MHz at the ring's extremes) is beyond the
       control's reach, and the ring's extremes are not the CI corners.
     - serious
     - Kvco of 330 MHz/V at tt and a trim of -15% to +20% with default code 3. The
       extremes are run outside CI.
     - ``vco_trim`` at every corner (untrimmed f0 printed), ``make crossings``
   * - 5
     - (1 - z^-1)^2 cannot be reached with half a period of loop delay and two coefficients.
     - moderate
     - The model places the poles for the corner spread.
     - ``tests/test_model.py::test_pole_radius_over_corner_spread``
   * - 6
     - 26 whole-modulator runs do not fit a 15-minute CI.
     - moderate
     - The CI budget is 30 to 40 minutes, and the CPU time of one run is measured.
     - CPU times recorded in the README
   * - 7
     - The logic's half-cycle path barely fits at the slow corner.
     - moderate
     - The counts are sampled on the same edge as d, so the code is computed for all 32
       phases and the pointer and selects for all four codes from the reference and the
       pointer. The sampled counts and the fine state only select. Formed per fine state
       from the sampled counts, the path missed the half period by 0.94 ns at the slow
       corner.
     - flow_setup_slack (bench ``flow``, slow and fast Liberty corners, 5% derate)
   * - 8
     - The SNDR row names no tone or trim state, so a 620 kHz tone whose second harmonic
       falls in band can break 60 dB while the row passes on another tone.
     - serious
     - The model bench must run tones just below 417 kHz and 625 kHz at the worst f0
       that trimming can leave and report the lowest SNDR.
     - row model_sndr: the model bench runs tones at bins 67 and 101 of 16,384 (409 and
       617 kHz) at the trimmed f0 and at 185 and 215 MHz, with parameters from block runs of
       each corner and mismatch sample. It misses 60 dB at the edges (51.1 dB at ss_cold,
       215 MHz, doc/runs/model.txt), so the case is open; the VCO's bend is the limit
   * - 9
     - With a single-stage OTA the proportional term is R_z - 1/gm. An R_z under 1 kohm
       is cancelled by 1/gm (about 1.7 kohm here).
     - serious
     - R_z = 0.3 kohm + 1/gm = 1.96 kohm. The model must be fitted to an .ac run of the
       integrator at each corner.
     - ``integrator_loop``, and the model bench fits R_z - 1/gm, C_f, the leak and the
       amplifier's lag to an .ac run of the integrator at each corner and sample. The fit
       gives -91 ohm at tt, -392 ohm at ff_hot and +542 ohm behind 3.7 ns at ss_cold, which
       the model shows to cost under 1.5 dB (doc/notes.md, Model with block parameters)
   * - 10
     - Skew between the counter path and the sampling clock of more than two ring states
       makes P wrong by 8.
     - serious
     - The ring clocks drive the counter registers with no clock tree, and the repair
       may not buffer the count nets. The bench ``flow`` fails when the arrival of A or B
       at the sampling register is more than a quarter ring period (0.64 ns) from that
       register's clock at either corner.
     - row logic_bench for the RTL, with the SAFF decision up to 1.8 steps before or after
       the phase at which the counter is read; bench ``flow`` for the routed logic
   * - 11
     - A trim of -30% to +35% from the ring's own bias cannot lift the slowest ring to
       185 MHz.
     - serious
     - Trim re-centred on the measured spread (155 to 237 MHz untrimmed) to -15% to +20%,
       which reaches 189.7 MHz at ss_cold and 198.9 MHz at the slow extreme and keeps the
       fast extreme under 387 MHz.
     - ``make crossings``, recorded in ``doc/runs/crossings.txt``
   * - 12
     - Plain transmission gates at 1.0 V do not conduct at ss_cold, so the reset leaves the
       integrator wound up.
     - serious
     - pfet_01v8_lvt and nfet_01v8_lvt in both reset gates, sized at ss_cold.
     - every modulator_dc run prints the output at release (at most 19 mV over the three
       corners, +-0.3 V and mismatch in CI), and ``make reset-release``
   * - 13
     - Isolated full-scale codes after release (a 3 among 0s at ss_cold, -0.3 V, mismatch
       sample 2, cycles 5, 10 and 16; a 0 among 3s at ff_hot, +0.3 V, sample 1). Each is a
       slip of eight steps between the coarse count and the fine phase, which pushes the
       integrator the wrong way and in steady state puts a full-scale error into the
       spectrum.
     - serious
     - The sampler buffered clko through three inverters, so the logic sampled the counter
       on the falling edge, 5 ns after the flip-flops, and the loop delay was a whole clock.
       clko now comes one inversion after clkb, in phase with the flip-flops' clock.
     - row count_slips (modulator_dc.slips, every corner, +-0.3 V, mismatch), which compares
       every code after release with the ring's advance from the ph0 crossings
   * - 14
     - A -3 dBFS sine through the whole modulator at tt gave about 59 dB SNDR against 70 to
       72 dB in the ideal-loop model, with H2 and H3 at -65 dBc.
     - serious
     - The clko fix of row 13 brought the loop delay back to half a clock. The phase steps
       are within 0.02 step of ideal at every corner. The largest loss left is a charge error
       each time a DAC unit switches, from its asymmetric select drivers (0.00087 code a
       toggle at tt, 0.0041 at ss_cold), which the model puts at 61.7 dB at tt and 49 dB at
       ss_cold. seln is now driven through a copy of selp's inverter, fed through a gate of
       equal delay, which brings the error to 0.00054 code a toggle at worst (ff_hot).
     - ``make phase-steps``, ``make dac-toggle`` and ``make sensitivity`` (records in
       ``doc/runs/``), ``make spectrum`` and ``make model-compare``; the toggle error of
       each corner and sample enters row model_sndr through the model bench
   * - 15
     - At ff_hot, +0.3 V and ss_cold, -0.3 V the untrimmed ring is far from the frequency
       that the input asks for, and after release the code stays clipped while the
       integrator slews about 9 mV a cycle.
     - moderate
     - No change was needed. The equal-length bias copies of row 18 narrowed the untrimmed
       spread, and the clipped cycles end before the window opens at cycle 33 (row
       release_settling).
     - row release_settling (modulator_dc.last_clipped_cycle, every corner, +-0.3 V,
       mismatch) and ``make crossings``
   * - 16
     - With the logic library missing, modulator_dc printed figures from codes stuck at 3.
     - moderate
     - The readout checks the code-1 and code-2 pattern during reset before it gives any
       figure.
     - ``tests/test_modulator_readout.py::test_logic_that_did_not_run_gives_no_figure``
       and every modulator_dc run
   * - 17
     - The reset-release record compared two 128-cycle means to 0.1% FS, finer than the
       mean's own step of one code in 128 (0.52% FS).
     - moderate
     - The release is judged by the integrator. Less than one code of charge (14.8 mV
       differential) may be left at release, and from cycle 16 the output must stay inside
       the range that the loop covers in the measured window.
     - ``make reset-release``, recorded in ``doc/runs/reset_release.txt``
   * - 18
     - The reference's L = 1 um bias copies for the OTA and the ring follow process and
       drain voltage, and the untrimmed ring spread follows them.
     - moderate
     - The copies now have the length of XMR (L = 2 um). On the schematic the untrimmed ring
       spread fell from 82 MHz (155.5 to 237.5 MHz) to 68 MHz (165.6 to 233.8 MHz). A
       cascoded variant gave 72 MHz and was not kept.
     - ``vco_trim`` (f0_untrimmed_mhz) at every corner and in ``make crossings``
   * - 19
     - The fastest trim code with the control at a rail came within 5 MHz of the 387 MHz
       ceiling at the fast ring extreme, above which the advance wraps.
     - moderate
     - No extra ceiling was needed. On the extracted ring the fastest code at the upper rail
       reaches 361.8 MHz at ff_hot and 354.2 MHz at ring_fast, 25 MHz or more under the
       ceiling.
     - ``vco_trim`` (fmax_mhz) in ``make crossings``
   * - 20
     - An overcurrent drives the shunt input beyond full scale, and the modulator must come
       back once the input returns.
     - moderate
     - No change was needed. At +-0.6 V for 1 us the ring reaches at most 309 MHz (24.7 steps
       a clock, ring_fast, +0.6 V), and the mean of 16 codes is back within 0.1 code of
       ideal 20 to 23 cycles after the input returns (extracted VCO, tt and ring_fast).
     - ``make overload``, recorded in ``doc/runs/overload.txt``
   * - 21
     - A ring that trimming leaves at 185 or 215 MHz holds a control offset of up to 0.07 V,
       where the extracted VCO bends. The model with block parameters gives 51 to 60 dB there
       against 61.6 to 63.7 dB at the trimmed f0.
     - serious
     - Not fixed. Taking the VCO's quadratic and cubic terms out of the model restores 63 to
       64 dB at tt, so the fix belongs to the VCO (the open vco_linearity row). A first attempt
       on the control pair's tails met vco_linearity but raised the counter ceiling to 425 MHz,
       and was not kept (doc/notes.md, Ring VCO). The transistors lose as much at the edge:
       at tt with trim code 5 (214.7 MHz) their spectrum gives 59.55 dB against 59.90 dB from
       the model with its ring moved there (2048 cycles, 341.8 kHz).
     - row model_sndr (open, ``signoff/pending``), ``make model-record`` and
       ``make spectrum-code5`` with ``make model-compare-code5``
   * - 22
     - The integrator's thermal noise, referred to the input, is 117 to 122 uV rms in
       1.25 MHz, which alone allows about 69 dB at -3 dBFS and limits the dynamic range.
     - moderate
     - Accepted for now. The figure is a .noise estimate that the model adds as white noise,
       and the ring's phase noise is not in it.
     - the model bench (noise_estimate_uvrms) and ``make model-plots`` (SNDR against level)
   * - 23
     - A model that agrees with the transistors only on the mean code can hide a missing
       mechanism in the spectrum.
     - moderate
     - The model is compared with the transistor spectrum at tt, SNDR and H2 and H3 side by
       side, and a difference above 3 dB is listed with its reason.
     - row model_agreement (mean code, every corner) and ``make model-compare``
       (``doc/runs/model_vs_spectrum.txt``)
   * - 24
     - A clock with jitter moves each DAC edge and adds charge noise in band.
     - moderate
     - The model sweeps white jitter on every DAC edge at tt. Under 20 ps rms the SNDR stays
       within 1 dB, so the datasheet asks for less than 20 ps rms.
     - ``make model-plots`` (doc/runs/model_sweeps.txt)
   * - 25
     - Without mismatch ff_hot already needs trim code 0 (201.0 MHz) and ss_cold code 7
       (200.1 MHz), so the three-bit trim has no margin left for mismatch, which moves the
       ring by up to about 8 %: in the model bench of the CI runs of 2d0192c and e9df8ba the scan left the
       ring at 216.5 and 215.7 MHz at code 0 (ff_hot samples 3 and 5) and at 186.3 MHz at
       code 7 (ss_cold sample 1), against 185 to 215 MHz.
     - serious
     - Not fixed. The summing diode XMPD sets about half the variance, then the reference's
       bias, XMB, the ring's NMOS keepers and switches, XMS, XMPB, the tails and XMND
       (doc/notes.md, VCO trim spread under mismatch, run on f4122ad). Doubling W and L of the
       bias mirrors brings 3 sigma inside the window in a scratch deck, but moves f0 across the
       corners and slows vpd from 0.9 to 3.5 ns, so it was not applied. With the third V-to-I
       three of five ss_cold samples stay at 183.5 to 189.1 MHz with code 7
       (doc/runs/sndr_budget.txt, make sndr-budget at 40f9ec2). Row vco_f0 runs without mismatch, so it does not show this.
     - the model bench's trim scan (trim_code and f0_mhz of each sample); not covered by a row
   * - 26
     - With equal select paths inside each unit, the DAC charge a toggle was still -0.00031
       (tt), 0.00040 (ss_cold) and -0.00054 code (ff_hot), set by the first inverter's rise
       and fall delays, and the register that drives sel adds its own. The model puts this
       at 2 to 3 dB of SNDR.
     - serious
     - The logic registers selb, the complement of each select, on the same falling edge,
       and each unit drives its two switches through two equal inverters from sel and selb.
       The error is 0.000029 to 0.000032 code at the three corners. sel and selb must reach
       the unit within about 3 ps of each other (5 ps of skew adds 0.00022 code at ss_cold),
       which the flow does not check yet.
     - row dac_toggle_error (dac_toggle.toggle_error_abs_codes at most 0.00015 code, tt,
       ss_cold and ff_hot, schematic). Not covered yet: the skew between sel and selb, and
       mismatch, under which one of two samples at ss_cold gave 0.00053 code
   * - 27
     - A modulator_dc run that stops early, at 1.5 us instead of 2.02 us, still gives figures:
       np.interp holds the last sample for every read past the end of the data, so the
       128-cycle window from 725 ns reads the last code about 50 times. A synthetic record
       whose window mean is 1.60 codes gave 1.37 when cut at 1.5 us.
     - serious
     - The readout fails unless the run covers the whole window, and every read of a code or
       of the integrator goes through one sampler of the shared loader (``wrdata.sample``),
       which fails on a time outside the record. The readout then exits 1 and prints no figure.
     - ``tests/test_modulator_readout.py::test_run_stopped_early_gives_no_figure`` and every
       modulator_dc run
   * - 28
     - The slip count compared each code with the real-valued ring advance, one code either
       way. The logic's step boundaries lie up to about 0.7 step from the steps that the
       readout takes from ph0, so a phase read one step off can count. The one slip of the
       code-5 spectrum record is such a read.
     - moderate
     - The due code is formed from the floored true phases at the two sampling edges, minus
       14 and clamped as the logic clamps, and a slip is a code two or more away from it.
       A code is not judged when either phase lies within 0.05 step of a step edge. The
       modulator and spectrum readouts share one implementation (``follow_ring``).
     - ``tests/test_modulator_readout.py::test_slip_verdicts``,
       ``test_near_edge_band_is_a_twentieth_of_a_step``,
       ``test_code_clamped_as_the_logic_clamps``,
       ``test_read_right_at_a_step_edge_is_no_slip`` and
       ``test_whole_ring_cycle_slip_counts`` (cases in ``tests/cases/slips/``), row count_slips
   * - 29
     - The trim search started its frequencies at vector(8) - 1 (-1 to 6) and the ceiling
       runs at vector(3) (0 to 2), so a ring that did not oscillate could leave a ceiling of
       2 MHz and the deck would still print it and pass.
     - moderate
     - Every element starts at -1, and the decks quit with an error line when a frequency,
       ceiling or supply power is not positive. The trim code itself may be 0.
     - ``vco_trim`` of both configurations, and a scratch copy of the tt deck with the
       ceiling's measurements moved past the end of the run, which quit with "no ceiling"
   * - 30
     - model_agreement compared the model's 128-cycle window with a window one clock later
       than the readout's, added the .noise estimate to a model that is set beside a
       noiseless transistor run, and let the model's codes follow the ring at once after
       release, where the logic's run synchronizer keeps the reset pattern for one more code.
     - moderate
     - The agreement model runs without noise. Its reset, the release half a period after
       the last reset edge, one idle code and the window are placed from the transistor run's
       first clock edge and the readout's constants.
     - ``tests/test_model_agreement.py`` (a synthetic modulator_dc record read by the readout
       against the model's window) and row model_agreement
   * - 31
     - One noise draw moves the model's SNDR by about 2 dB, so model_sndr passed or failed
       by the seed of the run.
     - moderate
     - Every case runs four fixed noise seeds and keeps the lowest SNDR. The bench prints
       the seeds and the noise estimate (``noise_estimate_uvrms``).
     - row model_sndr (the model bench); the seeds run as lanes of one loop, so the model
       takes about 4 s of CPU time
   * - 32
     - The integrator fit up to 30 MHz fixed only R_z - tau/C_f, and tau fell to 1e-21 s at
       tt and ff_hot.
     - moderate
     - The lag is 1 + tau s + tau2 s^2 with both terms bounded at zero, fitted up to 100 MHz,
       and the model runs it. The bench prints the OTA's DC gain and unity-gain frequency as
       loaded in the integrator (``ota_dc_gain_db``, ``ota_ugf_mhz``).
     - ``tests/test_model_blocks.py::test_integrator_fit_recovers_a_known_amplifier`` and
       ``test_integrator_fit_refuses_broken_points``
   * - 33
     - The model moved the ring's frequency at once with its control, while the extracted
       ring follows a control step with a lag of about 1.8 ns at tt.
     - moderate
     - The bench reads the lag from the six 0.06 V steps of its curve deck (``vco_lag_ns``),
       and the model puts a first-order lag on the ring's control.
     - ``tests/test_model_blocks.py::test_step_lag_of_a_known_ring`` and the model bench
   * - 34
     - R_z - 1/gm is -54 ohm at tt, -231 ohm at ff_hot and +419 ohm at ss_cold in the
       fit up to 100 MHz, against the 300 ohm placed.
     - minor
     - No change. Moving R_z by -300 to +1500 ohm moves the model's SNDR by less than 1 dB at
       tt, ss_cold and ff_hot, at the trimmed f0 and at the edges (doc/notes.md, Model with
       block parameters).
     - the model bench (``r_z_ohm`` of every corner and sample)
   * - 35
     - The degenerated control pair compresses beyond about +-0.11 V, and a larger pair that is
       linear passes every tail into the ring at the upper rail, so vco_linearity and the
       counter ceiling cannot both be met by resizing it (attempt 1). A regulated follower
       V-to-I with a clamped mirror (attempt 2) is linear to 0.2 % of span alone and holds the
       ceiling at 355.2 MHz at ff_hot, but the ring's own concave curve leaves 1.70 % at tt, and
       its clamp cuts off below f0 + 50 MHz at ss_cold.
     - serious
     - Fixed in the third attempt: the sn tail limits the rail current with no bias stack, a
       0.6 kohm resistor in the mirror diode's source makes the mirror's slope rise with its
       current against the ring's concave curve, and the bench reads each plateau after the
       V-to-I settles (doc/notes.md, VCO linearity, attempt 3). 0.84 to 0.95 % of span at tt,
       ss_cold and ff_hot, k3 -119 to -147 MHz/V^3 against -680 before.
     - row vco_linearity, doc/runs/vco_linearity.txt (make vco-curves)
   * - 36
     - The counter ceiling (code 7, control at the upper rail) reaches 373.85 MHz at ff_hot with
       the bias-limited V-to-I, over the project's own 370 MHz row.
     - moderate
     - Not fixed. The ring's corner spread (160.6 MHz at ss_cold against 233.5 MHz at ff_hot at
       code 3) leaves too small a window between the current that ss_cold needs at f0 + 50 MHz
       and the ceiling at ff_hot with code 7. A smaller sn tail
       with a longer XRPD met the ceiling at 369.77 MHz but gave 1.18 % of span at ff_hot
       (doc/notes.md, VCO curve and ceiling, attempt 4). The counter's own limit, 387 MHz, still
       holds.
     - row vco_ceiling (listed in signoff/pending), doc/runs/vco_trim.txt (make vco-trim)
   * - 37
     - The V-to-I lags the ring's control by 6.0 to 8.2 ns, against 1.5 to 2.2 ns for the old
       pair, and model_sndr stays below 60 dB at ss_cold with mismatch.
     - serious
     - Cause of the lag found: the sn follower runs at 0.55 uA, and in the model's curve deck
       sn follows a control step with a half-time of 5.7 ns against 0.65 ns for sp (doc/notes.md,
       VCO curve and ceiling, attempt 4). Not changed, since more follower current moves the soft
       limit into the range. model_sndr rose from 54.73 to 57.46 dB with the settled curve
       (case 39) and the quieter integrator (case 38); in the budget the thermal noise takes
       4.44 dB and the VCO curve 3.71 dB from the ideal loop's 66.16 dB.
     - row model_sndr (listed in signoff/pending), doc/runs/sndr_budget.txt (make sndr-budget)
   * - 38
     - The .noise estimate of the integrator was 118 to 122 uV rms in band against a budget of
       70 uV, mostly flicker noise of the OTA's folding sinks (L = 1 um) and of the reference's
       small load, and the DAC units' own channel noise.
     - moderate
     - Partly fixed: every NMOS on the OTA's ibias is L = 4 um, with the cascode bias raised to
       0.43 V, and the reference load is 4 by 4 um (doc/notes.md, Integrator noise). 101 to
       104 uV rms. The rest is set by the DAC unit current and headroom, and by reference noise
       on the sinks' gate, which a filter bypassed during reset would remove (not built).
     - noise_estimate_uvrms of the model bench, doc/runs/model.txt (make model-record);
       ota_gain, integrator_pm, cmfb_pm and vref_pm rows
   * - 39
     - The model bench read each VCO curve plateau 13 ns after its step, while near +0.12 V the
       V-to-I takes about 30 ns to settle. The fit then bent k2 by up to -14 MHz/V^2 and k3 by
       up to -70 MHz/V^3, and model_sndr was pessimistic.
     - serious
     - Fixed: 60 ns plateaus read from 38 ns, and the unused +0.18 V point dropped (doc/notes.md,
       VCO curvature spread under mismatch). vco_linearity still reads its 36 ns plateaus from
       14 ns, so its k2 and k3 carry the same bend (not changed).
     - doc/runs/model.txt (make model-record), doc/runs/sndr_budget.txt
   * - 40
     - The loop was placed with Kvco 330 MHz/V and R_z - 1/gm of 300 ohm, while the block runs
       give 294 to 368 MHz/V and -322 to +430 ohm, and nothing checked the loop with the
       measured coefficients.
     - moderate
     - The model bench prints the pole radius of the measured coefficients and the clipped
       cycles over every model_sndr case, each with a row of the project's own: 0.655 to
       0.784 and no clipped cycle at the corners without mismatch. With mismatch, ff_hot
       sample 4 clipped one cycle until the OTA's sense resistors were lengthened
       (cbbc920). Since then none of five samples at each corner clips (signoff sim of the
       model bench, not kept as a record); the cause of the change was not analysed.
     - rows model_pole_radius and model_clipped, doc/runs/model.txt,
       ``tests/test_model.py::test_clipped_cycles_of_an_open_loop_ring``
   * - 41
     - Mismatch spreads the VCO's k2 by 17.8 MHz/V^2 (five ss_cold samples, settled), so two
       of five samples hold k2 near -36 MHz/V^2 and lose about 3 dB.
     - serious
     - Not fixed. Threshold offsets in the mirrors that carry the control current to the ring
       (XMGP, XMOP, XMVC, XMVD, XMPD) set most of it, because the predistortion is a 9 mV drop.
       Longer mirrors cut 3 sigma from 63 to 54 MHz/V^2 at 0.7 ns more lag (doc/notes.md, VCO
       curvature spread under mismatch); the cure is a V-to-I that needs less predistortion or
       fewer mirrors.
     - row model_sndr (listed), doc/runs/sndr_budget.txt
   * - 42
     - The model had not been set beside the transistors on the current design.
     - moderate
     - make spectrum-trimmed and make spectrum-ss-cold record the whole modulator at the trimmed
       codes of tt and ss_cold (67.06 and 66.83 dB, no device noise), and the model without
       noise from four start phases spans 66.72 to 69.53 and 65.10 to 66.75 dB. H2 agrees. H3 lies
       3.56 and 4.91 dB outside the model's span, in opposite directions, so the fitted cubic
       does not hold over the loop's swing (listed, not fixed).
     - doc/runs/model_vs_spectrum_tt_code4.txt and doc/runs/model_vs_spectrum_ss_cold_code7.txt
       (make model-compare-trimmed), ``tests/test_model_compare.py``
   * - 43
     - model_agreement reads 1.042 %FS at tt, vin = +0.3 V, in the CI run of 04b3ac9: the model's
       128-cycle mean is 308 codes and the transistors' 306, one count on each side of the ideal
       307.2, after the model's curve was read settled.
     - moderate
     - Not fixed at its cause. The row's 1 %FS is 1.92 counts, so window residues of one count
       of opposite sign miss it. Since the OTA's 1.2 Mohm sense resistors (cbbc920) the case
       reads 0.521 %FS, one count, and the row is met. The residues were not compared cycle by
       cycle.
     - row model_agreement, doc/runs/model_agreement.txt (make model-agreement)
   * - 44
     - The vco_linearity fit took its line through the plateau points alone and read a cubic's
       end deviation a fifth low (2.05 against 2.54 % of span on the bench's grid).
     - moderate
     - Fixed: the line is fitted to the curve joining the points.
     - ``tests/test_vco_fit.py::test_cubic_on_the_bench_grid``, doc/runs/vco_linearity.txt
   * - 45
     - ota_gain read 39.65 dB at ff, 1.62 V, 105 C with low passives. The PMOS sources and
       cascodes sat near triode, and 600 kohm sense resistors loaded the outputs.
     - moderate
     - Fixed: 1.2 Mohm sense resistors, 41.53 dB.
     - ``make crossings`` (ff_hot_1v62_rc_low), doc/runs/crossings.txt
