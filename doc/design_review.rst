Design review
=============

The plan of the amplifier was reviewed before the circuit was designed, by
reading and hand calculation against the specification. Each case below is a
fault that was shown in the plan, with the change made and the bench or run
that covers it. Benches are those of ``signoff/railamp.toml``; recorded runs
are in ``runs/``. A second reading of the plan added case S1, the review
of the first circuit added N1 to N14, and the review of the drawn core and
of its repair added N15 to N23, the review of the repaired core N24 to N27,
the review of the plan of the fully differential variant N28 to N32, and N33
is a case on the datasheet's load range. Benches of ``sim/schematic.toml`` run
on the schematic only, because they read device parameters. The rows of the
model bench are those of ``signoff/railamp.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 9 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A standard-Vt PMOS needs over 1 V of Vsg at ss and -40 C, so a
       stacked PMOS load or translinear stack does not fit in 1.62 V.
     - serious
     - Every stacked PMOS is pfet_01v8_lvt.
     - ``headroom`` at ss_cold, ``runs/headroom_ss_cold.txt``
   * - R2
     - Mixing flavours in a translinear loop moves the output quiescent
       current by a factor of several across corners.
     - serious
     - Each loop (stack, floating-source device, output device) uses one
       flavour and L = 0.5 um.
     - ``quiescent`` at all five corners, ``runs/quiescent_corners.txt``;
       ``loop`` at every corner, ``runs/loop_corners.txt``
   * - R3
     - The PMOS stack leaves ``vpcas`` below ground at ss_cold when its upper
       device shares the n-well.
     - serious
     - The upper stack device and the floating-source PMOS sit in their own
       wells tied to their sources, and the loop runs at 1 uA/um or less.
     - ``headroom`` at ss_cold and at ss, -40 C, 1.98 V,
       ``runs/headroom_ss_cold.txt``
   * - R4
     - The stage 2 tail loses its headroom at ss_cold with a strong-inversion
       stage 1 load.
     - serious
     - Weak-inversion pfet_01v8_lvt load and nfet_01v8_lvt stage 2 pair.
     - ``headroom`` at ss_cold (tail margins printed)
   * - R5
     - The pole at ``inn`` (Rf || Rin with the pair's gate capacitance) was
       left out of the phase budget.
     - serious
     - Pair halves of W 20 um and L 1.35 um in all, 0.17 pF at ``inn`` at
       ss_cold (printed by ``headroom``), against a loop crossover of 4.6 MHz
       to 8.6 MHz on the extracted core (``runs/loop_corners.txt``).
     - ``loop`` at every corner, ``runs/loop_corners.txt``; ``headroom``
       prints ``c_inn_ff``; row ``inn_pole_margin`` of the model bench
       (8.7 times the crossover at ss_cold at least)
   * - R6
     - A compensation capacitor on the wrong split node turns a local loop
       positive, and 180 + phase of T is then no margin.
     - moderate
     - Cc1 goes from ``out`` to ``fb_p``, Cc2 from ``gp`` to ``fb_n``; the
       loop bench prints ``t_dc_sign``.
     - ``loop``; ``branch`` of ``sim/schematic.toml``; measurement tests
       on a one-pole loop of either sign
   * - R7
     - The split-node injection ratio was left out of f_un.
     - moderate
     - f_un = gm1 / (2 pi a Cc1), with a = g_top / (g_top + g_bottom). The
       model builds each half of the split pair from its devices and prints
       ``split_ratio_a`` and ``r_a_kohm`` at every corner.
     - ``ac`` at every corner; row ``model_ugf_agreement`` (within +9.6 %);
       ``tests/test_model.py`` on a known split-length case
   * - R8
     - The ``gn`` node adds a pole inside the doublet band.
     - moderate
     - The floating source carries 60 uA and the output NMOS is 0.5 um long.
       The model takes the ``gn`` pole from v(gn)/v(gp) of the stage-3 run
       with its load, plus the extracted wiring on ``gn``.
     - ``loop`` at every corner; row ``gn_pole_margin`` of the model bench
       (5.3 times the crossover at ss_cold at least)
   * - R9
     - The zero sits at 1 / (2 pi (Rc + R_A) Cc), not 1 / (2 pi Rc Cc).
     - moderate
     - The model puts R_A in series with each branch through the split
       node; the zeros are judged on the poles and zeros fitted to the
       extracted open-loop gain.
     - row ``doublet_split``, and ``doublets_beyond_ugf`` (missed, pending)
       of the model bench
   * - R10
     - With an LVT load of 20 um2, offset sigma reaches 3.4 mV to 3.95 mV.
     - moderate
     - Load WL of 60 um2 a device, pair WL 27 um2, bleed at 5 uA; 2.97 mV
       from 30 samples on the extracted core.
     - ``offset`` (30 samples); 3.19 mV from 300 samples on the schematic,
       ``runs/offset_300.txt``
   * - R11
     - The worst corner keeps only about 0.63 of the typical f_un.
     - moderate
     - Typical f_un of 26 MHz, 21 MHz at ss_hot.
     - ``ac`` at ss_hot
   * - R12
     - The feedback current reaches 53 uA at the output limits at ff_cold.
     - moderate
     - Output devices of 150 um and 75 um keep saturation with that load.
     - ``linearity`` at every corner
   * - R13
     - ngspice's default tolerance is coarser than the 0.4 mV settling band.
     - moderate
     - The step bench runs at reltol 1e-5, and linearity takes an AC gain at
       each DC point.
     - measurement tests on known waveforms; settle_ns agrees within 0.1 %
       between reltol 1e-4 and 1e-5, ``runs/reltol_check.txt``
   * - R14
     - Kind models runs no DRC, LVS or extraction.
     - moderate
     - ``signoff/railamp_core.toml`` (kind analog) judges the drawn core, and
       ``railamp`` carries its layout in ``signoff/railamp.toml``.
     - DRC, LVS and extraction of ``signoff/railamp_core.toml``
   * - R15
     - The stage 1 mirror pole stays near 100 MHz while f_un rises at
       ff_cold.
     - minor
     - The mirror sits in the outer local loop only, and its load is 1 um
       long to keep the pole high.
     - ``loop`` at ff_cold; row ``mirror_pole_margin`` of the model bench
       (12.5 times the crossover at ss_cold at least)
   * - S1
     - With a = 1/2 the plan's f_un formula divides where it should multiply,
       and the zero can only sit above f_un by a / (gm1 (Rc1 + R_A)).
     - serious
     - Formula corrected. After three attempts the outer zero stayed below
       f_un at four corners (``runs/zero_ratio_attempts.txt``, see
       ``doc/failures.rst``). The fitted doublets now carry the case: the
       lower zero lies at 0.39 to 0.65 times f_un.
     - row ``doublets_beyond_ugf`` of the model bench (missed, pending);
       ``split`` of ``sim/schematic.toml``
   * - N1
     - The falling edge of the 400 mV step undershoots by 70 % at ff_cold.
     - serious
     - A drive guard on ``gn`` with its onset at 2.4 mA to 3.4 mA, and
       larger Cc1 and Cc2. The worst excursion is 7.3 % on the schematic and
       20.6 % on the extracted core.
     - row ``step_excursion``; ``runs/stability_attempts.txt``
   * - N2
     - The failures note said a stronger-inversion pair cannot fit.
     - moderate
     - Note corrected: it fits, and was rejected for offset.
     - ``doc/failures.rst``
   * - N3
     - Resistors 1 um wide and a 42 um Cc1 cannot be drawn.
     - serious
     - Every res_high_po is 1.41 um wide, Cc1 is six 21 um units (m = 6) and
       Cc2 two 30 um units.
     - LVS of ``signoff/railamp_core.toml``
   * - N4
     - The output slews faster than stage 1 can follow.
     - serious
     - Bleed sinks keep both split nodes biased when the pair is overdriven,
       and the guard bounds the output NMOS drive above 2.4 mA.
     - rows ``step_excursion`` and ``step800_settled``; ``step`` prints
       ``out1`` extremes and the peak load current
   * - N5
     - A stronger-inversion pair breaks offset and still misses the zero.
     - serious
     - The pair stays near its first inversion level at W 20 um. The mirror
       load grew to 60 um2 a device against the offset of the bleed
       current.
     - ``offset`` (30 samples); ``runs/offset_300.txt``
   * - N6
     - Device probes mislead on arrays and vanish on the extracted netlist.
     - serious
     - Cc1 is computed from W, L and m (``railamp.measure.mim_capacitance``);
       benches of ``signoff/railamp.toml`` read nets and source currents only.
       The model reads device parameters from its schematic block runs and
       takes Cc1 and Cc2 from the impedance of each branch.
     - ``tests/test_measure.py`` (one 42 um square against four 21 um units);
       ``sim/schematic.toml``
   * - N7
     - The PMOS translinear loop cannot be interdigitated as planned.
     - serious
     - ``XMdp2`` and ``XMfp`` are drawn from one two-finger unit in n-wells of
       identical size, every gate 2.5 um from the well edge, checked by the
       layout script.
     - ``make layout``; quiescent supply current on the extracted netlist at
       five corners; rows ``supply_current_spread`` and
       ``supply_current_samples``
   * - N8
     - Resizing Rc2 for drawability can bring back the large-step failure.
     - serious
     - Rc1 and Rc2 keep their resistance at the drawable width.
     - ``branch`` of ``sim/schematic.toml``; ``runs/large_step.txt``
   * - N9
     - The amplifier oscillates after large steps.
     - serious
     - Bleed sinks on both split nodes; the 800 mV step settles at five
       corners. The boosted loop gain peak is still missed.
     - rows ``step800_settled`` and ``hf_peak_boost``;
       ``runs/large_step.txt``
   * - N10
     - A positive series resistor cannot put the zeros on p2 and p3.
     - serious
     - The recorded sizings did not lift the zeros onto p2 and p3. The fit
       puts p2 and p3 as a complex pair 1.6 to 2.5 times above the lower
       zero.
     - row ``doublet_split``, and ``doublets_beyond_ugf`` (missed, pending);
       ``split`` of ``sim/schematic.toml``
   * - N11
     - Fixed zeros cannot follow p2 and p3 over the load range.
     - serious
     - The doublet rows apply at 50 pF. The load range over which every step
       settles is recorded and stated in the datasheet, 50 pF to 200 pF.
     - ``runs/large_step.txt``; ``runs/load_ends.txt`` (extracted); the
       model's splits from 20 pF to 200 pF, ``runs/load_sweep.txt``
   * - N12
     - A 0.7 mA drive clamp still outruns stage 1 at 20 pF.
     - serious
     - No clamp at 0.7 mA. The bleed sinks hold the split nodes, and the
       guard acts only above 2.4 mA.
     - ``step`` (``out1`` extremes, excursion); ``runs/large_step.txt`` at
       20 pF
   * - N13
     - A clamp near 0.7 mA conducts in normal operation and costs DC gain.
     - serious
     - The guard amplifies a sense current against a 1 uA sink, so its
       pull-down carries under 1 nA in normal operation and its onset is
       2.4 mA at ff_hot.
     - ``guard`` bench and row ``guard_onset`` of ``sim/schematic.toml``
       (output at 0.2 V, 0.9 V and vdd - 0.2 V); ``dc_gain`` at ff_hot
   * - N14
     - A loop figure held at the quiescent point does not guard the failing
       case.
     - serious
     - ``loop`` prints ``hf_peak_db`` at the quiescent point and with either
       output device at 1.2 mA, at 50 pF and 20 pF.
     - row ``hf_peak_boost``
   * - N15
     - A full-swing step leaves a sustained oscillation at tt, because the
       Cc1 current of the step pumps ``fb_p`` and turns the ``inp`` top
       device off.
     - serious
     - A 25 uA standing current through each top device, sunk at ``fb_p``
       and ``fb_n`` (matched nfet_01v8 sinks, degenerated since N24) and
       20 uA of it returned into ``out1d`` and ``out1`` (matched
       pfet_01v8_lvt sources from ``vbs``).
     - rows ``step_full_settled`` and ``step20_settled``; ``powerup``;
       ``offset`` and ``runs/offset_300.txt``
   * - N16
     - The loop is unstable for small signals while the output NMOS sinks a
       few mA.
     - serious
     - When the floating-source NMOS cuts off, ``gn`` is fed only by the
       common-gate PMOS and adds an integrating pole inside the Cc1 loop. Cfs
       (two 30 um units) with Rfs from ``gp`` to ``gn`` bypasses the floating
       source at high frequency. Rc2 is at its shortest drawable length.
     - rows ``boost_gain_margin`` and ``boost_ring`` (six boosted points);
       ``hf_peak_boost``; ``runs/variants.txt``
   * - N17
     - The split node changes character across the corners.
     - serious
     - Top devices W 60 / L 0.35 um. The bottom device stays in triode at
       every corner.
     - ``runs/split.txt``, ``split`` of ``sim/schematic.toml`` (``gtop_over_gm1``,
       ``bottom_vds_over_vdsat``, ``split_ratio_a``, R_A); rows
       ``doublet_split`` and ``doublets_beyond_ugf`` (missed, pending);
       ``inn_pole_margin``
   * - N18
     - The drive guard and the output drive are not what the datasheet
       states.
     - moderate
     - The datasheet states the DC drive as measured and the guard as a
       transient limit, with the peak load current of the step benches.
     - ``drive`` bench, ``runs/drive.txt``; ``load_peak_ma`` of ``step``,
       ``step20`` and ``step_full``
   * - N19
     - The DC gain misses 80 dB inside the specified range.
     - serious
     - Mirror and Mip bank at longer L, the sources sized for the hot
       corners (N20).
     - row ``dc_gain_supply`` (1.62 V and 1.98 V at every corner);
       ``runs/crossings.txt``
   * - N20
     - The PMOS sources have no headroom when hot.
     - serious
     - Sources W 64 / L 2 um at 20 uA (W 80 at 25 uA before N25), biased
       from their own diode on ``vbs``.
     - row ``dc_gain_supply``; ``headroom`` of ``sim/schematic.toml``
       (``margin_split_source_v``, ``margin_split_source_d_v``)
   * - N21
     - Longer stage-2 devices lower the hot low-supply gain.
     - serious
     - Stage 2 keeps its sizes. Scaling it in W with L took the boosted
       gain margin below 6 dB, and the DC gain holds 80 dB without it.
     - row ``dc_gain_supply``; variant ``stage2_scaled`` of
       ``runs/variants.txt``
   * - N22
     - The standing current alone does not bring the zeros far enough.
     - serious
     - As N17. The boosted loop peak was judged by the boosted gain margin
       and the kicks until the changes of N24 and N25 brought it to -8.2 dB
       at worst on the extracted core.
     - rows ``hf_peak_boost``, ``boost_gain_margin``,
       ``doublet_split`` and ``doublets_beyond_ugf`` (missed, pending)
   * - N23
     - Cutting Cc1 makes the boost and the undershoot worse.
     - serious
     - With the bypass of N16 in place the reverse holds: Cc1 at six units
       lifts the boosted peak above 0 dB at the ff corners, so Cc1 has four
       units.
     - variants ``cc1_six`` and ``bypass`` of ``runs/variants.txt``;
       ``unity_gain_frequency`` at ss_hot
   * - N24
     - The split-node sinks and sources dominate the noise: 32.7 nV/rtHz at
       ff_hot on the schematic.
     - serious for the stretch row
     - Sinks degenerated by Rbp and Rbn (0.1 V) and biased from a diode of
       their own (Mbd over Rbd, fed by Msd from ``vbs``). The sources stay
       undegenerated, because their degeneration gained 1.3 nV/rtHz and the
       drawn core had no room for it.
     - row ``input_noise`` at the five corners; ``runs/noise_attempts.txt``
   * - N25
     - The supply rejection is 22 dB at ss_hot, because ``gp`` follows
       ``vdd`` and Cc2 carries its supply current into ``fb_n``.
     - moderate
     - Gate capacitor Mcp through Rcp from ``vdd`` to ``fb_p``, which
       cancels that current at ``out1``. Sources at 20 uA to keep the mirror
       pole margin.
     - row ``psrr`` at the five corners; ``psrr_paths`` of
       ``sim/schematic.toml``; ``runs/psrr_paths.txt`` and
       ``runs/psrr_attempts.txt``
   * - N26
     - The full-swing falling edge undershoots by 13 % to 14 %, and no row
       holds any edge but those of the 400 mV step.
     - moderate
     - Removed with the stage-3 balance (N30) and the stage-2 tail at six
       units. Rows on the falling edge of the full-swing step (10 %) and on
       the rising edge of every step bench (2 %, a laser overcurrent).
     - rows ``step_full_fall``, ``step_rise``, ``step800_rise``,
       ``step20_rise`` and ``step_full_rise`` at the five corners
   * - N27
     - The model cannot run the variants without the bypass.
     - minor
     - None needed for the product. The record says so.
     - ``runs/variants.txt``
   * - N28
     - The common-mode loop of the variant has no compensation: ``gp`` and
       ``out`` are two low poles for the common mode.
     - serious
     - The cmfb has a degenerated fast path into ``gpa`` and ``gpb`` and an
       integrating slow path on ``ctl``. The ``gp`` common-mode pole lies at
       34 kHz to 64 kHz (``fd_cmloop``, commit 4d18672), not at 0.3 MHz to 0.5 MHz as the
       plan took it, so the loop takes that pole as its dominant one and
       crosses at 180 kHz to 330 kHz with 63 to 72 degrees at 50 pF a side.
       The crossover stays above a third of the lower pole (row
       ``cm_crossover_ratio``, pending).
     - rows ``phase_margin_cm``, ``loop_sign_cm`` and ``cm_crossover_ratio``
       at the five corners (printed at 20 pF and 200 pF); ``fd_vocm_step``
       and rows ``powerup_output``, ``powerup_cm`` and ``powerup_supply``;
       ``runs/fd_attempts.txt``
   * - N29
     - The differential half circuit is not the single-ended amplifier.
     - serious
     - Each input device is two parallel split-length halves, so that Cc1
       and Cc2 each have a split node, with 17 uA of standing current a
       node. The stage-1 load and the network beside it are half the
       single-ended impedance, which gives each stage-2 pair on ``out1p`` -
       ``out1n`` the single-ended Cc2 loop gain. Rc1 and Rc2 calculated for
       the half circuit (1.9 kOhm to 3.9 kOhm, ``runs/fd_compensation.txt``)
       lowered the boosted gain margin to 2.3 dB (attempt ``fd_rc_2k4``), so
       they stay as drawn for the single-ended amplifier.
     - rows ``hf_peak_boost``, ``boost_gain_margin``, ``boost_ring``,
       ``doublet_split``, ``doublets_beyond_ugf``, ``step20_settled`` and
       ``step_full_settled``; ``runs/fd_compensation.txt`` and
       ``runs/fd_attempts.txt``
   * - N30
     - Stage 2 supplies 5 uA to 14 uA into ``gp`` at balance, which the
       common-mode feedback of the variant would have to take over.
     - serious
     - The ``gp`` source bank has a diode of its own W 40 um, L 4 um unit on
       ``vbpl``. The stage-2 tail went from four to six units, because the
       balanced stage 2 could no longer stop the falling edge of the 400 mV
       step at ff_cold (13.2 %). In the variant the cmfb supplies 1.9 uA to
       2.6 uA into each ``gp`` at balance and takes up 4.5 uA to 12.5 uA of
       test current each way (``fd_headroom``, commit 4d18672), which row
       ``cmfb_range`` holds.
     - row ``stage3_balance`` (``out1`` - ``out1d`` within 8 mV at the five
       corners); ``headroom`` of ``sim/schematic.toml`` (``stage2_gp_ua``);
       row ``step_excursion``; rows ``cmfb_range`` (the cmfb's range each
       way at least twice its current at balance), ``cm_error`` and
       ``powerup_cm`` of ``signoff/railamp_fd.toml``
   * - N31
     - Asymmetric class-AB edges knock the loop-free stage-1 common mode.
     - moderate
     - MIM (7.2 pF) with 1.25 kOhm from each stage-1 output to ``cm1``, and
       0.2 pF across the outputs. The stage-2 tail margin still dips to
       -0.06 V for about 10 ns in the full-swing step at ss_cold, and every
       edge settles. The rising-edge overshoot of that step comes from the
       output common mode, not from this dip (``doc/failures.rst``).
     - the step benches print ``out1_cm_min_v``, ``out1_cm_max_v`` and
       ``tail2_margin_min_v``; rows ``step_full_settled`` and
       ``step_full_rise``
   * - N32
     - A cross-coupled stage-1 load has no safe ratio.
     - moderate
     - The resistor-midpoint load: PMOS loads whose gates take ``cm1``, the
       midpoint of two res_high_po of about 0.5 MOhm across the outputs,
       with no cross-coupled device.
     - rows ``stage1_cm`` and ``stage1_cm_samples`` (30 samples) and
       ``dc_gain``, ``dc_gain_supply``
   * - N33
     - At 200 pF a standing sink current leaves the loop oscillating at ff,
       1.62 V and -40 C in some mismatch samples.
     - serious
     - A standing load current is allowed at 50 pF only.
     - pending row ``load-20p-standing-current``
