Design review
=============

The plan of the amplifier was reviewed before the circuit was designed, by
reading and hand calculation against the specification. Each case below is a
fault that was shown in the plan, with the change made and the bench or run
that covers it. Benches are those of ``signoff/railamp.toml``; recorded runs
are in ``runs/``. A second reading of the plan added case S1.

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
     - Pair halves of W 16 um and L 1.35 um in all, 0.14 pF at ``inn``
       (printed by ``headroom``).
     - ``loop`` at every corner, ``runs/loop_corners.txt``; ``headroom``
       prints ``c_inn_ff``
   * - R6
     - A compensation capacitor on the wrong split node turns a local loop
       positive, and 180 + phase of T is then no margin.
     - moderate
     - Cc1 goes from ``out`` to ``fb_p``, Cc2 from ``gp`` to ``fb_n``; the
       loop bench prints ``t_dc_sign``.
     - ``loop``; the planted fault ``cc1_wrong_node``; measurement tests on a
       one-pole loop of either sign
   * - R7
     - The split-node injection ratio was left out of f_un.
     - moderate
     - f_un = gm1 / (2 pi a Cc1), with a = g_top / (g_top + g_bottom); the
       ``ac`` bench prints ``split_ratio_a``.
     - ``ac`` at every corner; the model's agreement row (not built yet)
   * - R8
     - The ``gn`` node adds a pole inside the doublet band.
     - moderate
     - The floating source carries 30 uA and the output NMOS is 0.5 um long.
     - ``loop`` at every corner; a ``gn`` probe in the model (not built yet)
   * - R9
     - The zero sits at 1 / (2 pi (Rc + R_A) Cc), not 1 / (2 pi Rc Cc).
     - moderate
     - R_A is computed in the ``ac`` bench from the operating point and
       enters ``fz1_mhz``.
     - ``ac`` at every corner; doublet fit in the model (not built yet)
   * - R10
     - With an LVT load of 20 um2, offset sigma reaches 3.4 mV to 3.95 mV.
     - moderate
     - Load WL of 30 um2 at a gm below that of the pair, pair WL 22 um2;
       2.8 mV from 30 samples.
     - ``offset`` (30 samples); 3.3 mV from 300 samples,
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
     - A configuration of kind analog follows the drawn core.
     - not built yet (on the pending list)
   * - R15
     - The stage 1 mirror pole stays near 100 MHz while f_un rises at
       ff_cold.
     - minor
     - The mirror sits in the outer local loop only, and its load is 1 um
       long to keep the pole high.
     - ``loop`` at ff_cold
   * - S1
     - With a = 1/2 the plan's f_un formula divides where it should multiply,
       and the zero can only sit above f_un by a / (gm1 (Rc1 + R_A)).
     - serious
     - Formula corrected; ``ac`` prints ``zero1_over_ugf``. After three
       attempts the ratio is 0.39 at ff_hot and 1.07 at ss_cold (see
       ``doc/failures.rst``), so the row stands pending.
     - ``ac`` at every corner, row ``zero1_beyond_ugf``
