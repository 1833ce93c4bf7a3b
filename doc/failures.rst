Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.
Figures are from the schematic.

Undriven cascode gate in the bias cell
--------------------------------------

The first bias netlist had a ``vbnc`` port that nothing inside drove, so the
cascoded sink out of ``gn`` carried no current. ``gp`` and ``gn`` met near
0.85 V and the output stage drew 2.7 mA at tt. The cascode gate of the
self-biased reference is the ``ibias`` pin itself, so the top level now
routes ``ibias`` to the ``vbnc`` input of stage 3.

Closed-loop oscillation at 44 MHz
---------------------------------

With ``out1`` on the drain of the ``inp`` half, the 20 us transient of the
quiescent bench oscillated at about 44 MHz with 0.2 V to 0.7 V at the
output, although the open-loop gain taken from the closed-loop AC run showed
more than 80 degrees of phase. Cc2's current, injected at ``fb_n``, reached
``out1`` only through the stage 1 PMOS mirror, whose pole sat near 40 MHz
inside the fast inner loop. ``out1`` was moved to the drain of the ``inn``
half (``out1d`` is now the mirror diode on the ``inp`` side) and stage 2 was
made inverting by swapping its inputs. The inner loop now reaches ``out1``
directly, and only the slower outer local loop passes the mirror. The mirror
load went from W 40 um, L 1.5 um to W 30 um, L 1 um to raise its pole. Since
then stability is judged by the double-injection loop bench and by the step
transient, never by the AC-derived open-loop phase alone.

Large-step failure with a longer Rc2
------------------------------------

Lengthening Rc2 to 5 um or 8 um raised the phase margin at ss_cold to 70 and
76 degrees, but the 400 mV step then failed to settle at ff_cold (L 5 um) and
at tt (L 8 um), with the output running to a wrong level, while a 50 mV step
stayed clean. Rc2 was kept at L 1 um, and the margin was found in the input
pair instead (next entry).

Phase margin near the limit at ss_cold
--------------------------------------

The first stable sizing (pair W 26 um, bottom L 0.75 um) gave 56.7 degrees at
ss_cold against the limit of 55. The pair was moved further into moderate
inversion (W 16 um, bottom L 1.2 um) with Rc1 at its shortest, which raised
the margin to 75.8 degrees at ss_cold and kept the gate capacitance at
``inn`` at 0.14 pF. Offset sigma moved from 2.5 mV to 2.8 mV (30 samples).

Outer compensation zero below the unity-gain frequency
------------------------------------------------------

The zero of the outer branch, 1 / (2 pi (Rc1 + R_A) Cc1), must sit beyond
the open-loop unity-gain frequency. With f_un = gm1 / (2 pi a Cc1) the ratio
of the two is a / (gm1 (Rc1 + R_A)), which is about gms_top / gm1 when Rc1 is
small. In weak and moderate inversion that ratio cannot exceed the slope
factor by much, and a zero below f_un also flattens the gain, so the measured
crossing moves up past it. The row ``zero1_beyond_ugf`` was missed after
three attempts, recorded in ``runs/zero_ratio_attempts.txt`` (shortest Rc1, a
stronger-inversion pair of W 12 um, a longer pair of W 26 um and L 2.65 um).
The best worst-corner figure was 0.40 at ff_hot, and the best figure at any
corner 1.12 at ss_cold. A larger Cc1 made it worse (0.26). A strong-inversion
pair does not fit with ``inp`` at 0.9 V and 1.62 V supply, so the row stays
pending until another low-impedance node (a split-length load, for one) has
been tried.
