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
corner 1.12 at ss_cold. A larger Cc1 made it worse (0.26). A
stronger-inversion pair does fit the headroom: with W/L near 4.4 the tail
node stays at 0.20 V at ss and -40 C. It was not taken because it lowers gm1
against the mirror load's mismatch, which raises the offset sigma to about
4.3 mV, and it moved the ratio only from 0.74 to 0.80 at tt. The row stays
pending, and its figure now comes from the ``split`` bench of
``sim/schematic.toml``.

Sustained oscillation after large steps
---------------------------------------

With the first top level and its estimated wire loads, an 800 mV step at
50 pF left a sustained oscillation near 40 MHz at tt and ff_cold, and a
200 mV step at 20 pF did the same, while the small-signal margin read 76 to
104 degrees. During such a step the differential input exceeds the linear
range of the weak-inversion pair, so one half turns off. Its split node then
has no current, loses its low impedance and swings over 0.6 V (``fb_n`` from
0.03 V to 0.66 V), and the compensation branch that feeds it stops working
while the output stage runs at several mA. A bleed sink on each split node
(``XMbp``, ``XMbn``) keeps both top devices conducting when the pair is
overdriven. It was first 10 uA and is now 5 uA (see the offset entry below). The floating-source bias went from 30 uA to 60 uA (sources at
L 2 um to keep the resistance at ``gp``) to slew the output gates back
faster, and the translinear copies were halved (``XMdp1`` W 5 um, ``XMdn1``
W 2.5 um) to hold the output quiescent current near 250 uA at tt. The bleed
current raised the offset sigma through the mirror load, so the load grew
from 30 um2 to 60 um2 a device.

Note that the records in ``runs/stability_attempts.txt`` were taken after
the wire loads were removed from the top level, and there the first circuit
settles the 800 mV step at 50 pF as well, so that record does not separate
the effect of the bleed on this case. The drawn core is judged by the
``step800`` bench on its extracted netlist, and ``runs/large_step.txt``
holds the steps at 20 pF and 200 pF.

Undershoot of the 400 mV step
-----------------------------

The falling output edge undershot by up to 96 % at ff_cold, against the
project's 10 %. The output NMOS gate ``gn`` is discharged only by its 60 uA
sink, while the output NMOS carries 4 mA to 5 mA. The output therefore falls
in bursts, and ``out1`` swings from rail to rail between them. The attempts
are recorded in ``runs/stability_attempts.txt``:

#. Bleed sinks of 30 uA and a floating-source bias of 60 uA with the
   sources at L 1 um (``b3f3``): 62 % at ff_cold, and the DC gain fell to
   70.2 dB at ff_hot because the short sources load ``gp``.
#. A clamp guard on both output gates (``g_k3``, ``A``): 16 % and 11 %
   worst. Its clamp devices conduct a fraction of a uA at the quiescent point
   and load ``gp`` and ``gn``, which costs about 1 dB more.
#. An amplified guard on ``gn`` alone (``ga8``): a sense PMOS one level
   shift below a replica of the output NMOS lifts a node held by a 1 uA sink,
   which turns on a pull-down on ``gn``. It meets the row (2.0 %), but its
   onset lies below the 1.2 mA of the loop bench's boosted point at ff_hot,
   so that loop run fails.
#. The same guard with its replica fed 30 uA (``K2``), so the pull-down
   passes 1 uA only at 2.4 mA (ff_hot) to 3.4 mA of output current
   (``guard`` bench of ``sim/schematic.toml``), and both compensation
   capacitors larger (Cc1 six 21 um units, Cc2 two 30 um units), which slows
   the output edge. The worst excursion is 7.2 % at tt on the schematic.

The adopted circuit keeps ``K2`` with 5 uA bleed sinks and a W 20 um pair and
reads 7.3 % on the schematic. On the extracted core the excursion rises to
20.6 % at ff_hot (``signoff run``), so the row stays pending.

In normal operation the guard's pull-down carries at most 0.5 nA and its
sense 7.5 nA, with the output at 0.2 V, 0.9 V and vdd - 0.2 V at the five
corners (``guard`` bench), and it costs 0.04 dB of DC gain at ff_hot. The
rising edge needs no guard, because the output PMOS path through ``gp`` is
driven directly by stage 2.

Loop gain peak at the boosted point
-----------------------------------

The project row holds the highest loop gain from four times the crossover
upward to -6 dB with one output device at about 1.2 mA. The first circuit
read -3.0 dB to +2.0 dB over the corners, the circuit with 30 uA bleed sinks
-3.9 dB to +3.1 dB, the one with 60 uA floating-source bias -4.5 dB to
+1.1 dB, the circuit of commit 4f6f3ef -4.5 dB to +3.7 dB, and the adopted
circuit -2.4 dB to +2.8 dB, always worst at ss_cold with the output NMOS
boosted (``runs/stability_attempts.txt``). The extracted core reads +0.5 dB
there. The boost raises the output
stage's gm by five to six times, which moves p2 and p3 away from the fixed
compensation zeros, so the zeros' lift is no longer cancelled. The row stays
pending after these attempts.

Offset sigma of the extracted core
----------------------------------

With 10 uA bleed sinks the offset sigma was 3.88 mV over 300 samples on the
schematic, and the 30 samples of the extracted core read 4.45 mV, above the
4 mV row. The bleed current raises the mirror load's transconductance against
gm1, and the sinks add their own current mismatch. Halving the bleed to 5 uA
and widening the stage 1 pair from 16 um to 20 um brought the schematic to
3.19 mV over 300 samples (``runs/offset_300.txt``) and the extracted core to
2.97 mV over 30 samples. The pair's
gate capacitance at ``inn`` rose from 0.14 pF to 0.17 pF at ss_cold
(``headroom``), which still puts the input pole above ten times the
crossover.

Oscillation at 20 pF on the extracted core
------------------------------------------

On the schematic the 400 mV step at 20 pF oscillated only at ff_cold. On the
extracted core it leaves a sustained oscillation near 35 MHz at tt, ff_cold
and ff_hot, with the output swinging about 0.5 V (``runs/load_ends.txt``). The
wiring capacitance lowers p2 and p3 further from the fixed zeros, and at
ff_hot with 20 pF the quiescent loop gain already crosses 1 a second time near
57 MHz (+0.27 dB, ``runs/model_checks.txt``). The model shows the same second
crossing, +1.1 dB at that point (``runs/load_sweep.txt``). No fix was made,
and the load range for large steps stays 50 pF to 200 pF, where every step
settles on the extracted core.

Phase margin at 200 pF
----------------------

The model's load sweep put the phase margin at ss_cold below 55 deg above
about 130 pF, 45.2 deg at 200 pF, because p2 and p3 fall with the output
stage's gm over the load while the crossover stays near 6 MHz. The extracted
core reads 49.0 deg there (``runs/model_checks.txt``), and the 400 mV step
still settles in 328 ns with 3.6 % excursion (``runs/load_ends.txt``). The
specification holds the margin at 50 pF, so the shortfall is stated in the
datasheet and not mended.

Model of the gn pole without the load
-------------------------------------

The first stage-3 run of the model drove ``gp`` with the output unloaded. The
output then swung with the full stage gain, and the Miller capacitance of the
output NMOS lowered the ``gn`` pole to about 40 MHz at ss_hot. The model read
the unity-gain frequency 10.6 % above the extracted core there. The stage-3
run now carries the load capacitance, and the model subtracts it from the
measured output capacitance. The ``gn`` pole then reads 51 MHz and the error
8.6 %. Adding the stage-2 mirror pole later moved the error to +9.5 %.
