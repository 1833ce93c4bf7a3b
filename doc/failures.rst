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
reads 7.3 % on the schematic. On the extracted core the excursion rose to
20.6 % at ff_hot (``signoff run``). The split-node repair and the bypass of
the floating source, described below, brought it to 4.7 % at ff_cold and
7.4 % at ff_cold with 1.62 V on the extracted core (``signoff run``), and the
row is met.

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

Full-swing step on the drawn core
---------------------------------

On the extracted core at tt, a step of the output from 0.3 V to 1.5 V left
a 22.8 MHz oscillation for the whole plateau, and the 400 mV step at 20 pF
did the same at tt, ff_cold and ff_hot. During the rising edge Cc1 pushes
about 0.3 mA into ``fb_p`` while only the tail and the 5 uA bleed can take it
away, so ``fb_p`` was pumped up, the ``inp`` top device turned off and the
outer loop opened. Each top device now carries a standing current of 25 uA,
sunk at ``fb_p`` and ``fb_n`` by matched nfet_01v8 sinks (W 25 um, L 1 um)
and returned into ``out1d`` and ``out1`` by matched pfet_01v8_lvt sources
(W 80 um, L 2 um) from a diode on ``vbs``. The sources see only the mirror
diode's Vsg, so they are sized for a low Vdsat. The top devices went to
W 60 um and L 0.35 um, which keeps them near weak inversion and the bottom
devices in triode at every corner (``split`` of ``sim/schematic.toml``). The
full-swing step and the 400 mV step at 20 pF now settle at every corner on
the extracted core (rows ``step_full_settled`` and ``step20_settled``).

Loop unstable while the output NMOS sinks a few mA
--------------------------------------------------

With the split-node current alone, a 10 mV input step at the boosted points
rings for good at every corner, 213 mV to 348 mV peak-to-peak at the end of
the run, and the gain margin at ss_cold is -7.1 dB (variant ``split_only``
of ``runs/variants.txt``). When the output NMOS sinks 1.2 mA or more, the
floating-source NMOS cuts off, and ``gn`` is driven only through the
common-gate PMOS. ``gn`` then adds an integrating pole inside the Cc1 loop,
and the loop gain shows a peak with rising phase, which is the sign of
right-half-plane poles in the loop gain. The -180 degree criterion alone can
then pass while the loop oscillates, so the kicks at the boosted points are
a row of their own (``boost_ring``). A bypass of the floating source, Cfs
(two 30 um cap_mim_m3_1 units) in series with Rfs from ``gp`` to ``gn``,
keeps ``gn`` tied to ``gp`` at high frequency, and Rfs damps the resonance of
Cfs with the output stage. With the bypass no kick
rings (below 1e-8 mV), and the least gain margin over the six boosted points
is 7.4 dB on the schematic (variant ``bypass``) and 6.7 dB on the extracted
core (``signoff run``).

Gain margin at 4 mA of source on the extracted core
---------------------------------------------------

With Rc2 at L 1 um, the boosted gain margin at 4 mA of source read 6.1 dB at
ff_hot on the schematic (variant ``rc2_l1`` of ``runs/variants.txt``) but
5.2 dB at tt and 5.5 dB at ff_cold and ff_hot on the extracted core (loop
bench on the core drawn at commit 0007b7b). The -180 degree crossing sits
near 120 MHz there, where Rc2 in series with Cc2 lifts the inner loop's gain.
Rc2 went to L 0.51 um, the shortest that the kit's generator draws clean,
and the extracted margin rose to 6.7 dB at worst. A longer Rfs helped by
about as much but weakens the bypass of the previous entry.

Falling-edge undershoot after the split-node repair
---------------------------------------------------

The split-node current did not cure the undershoot of the 400 mV step:
23.0 % at ss_hot with 50 pF and 57.6 % at ff_cold with 20 pF (variant
``split_only`` of ``runs/variants.txt``). The remedies tried, each recorded
there with its figures, were these:

#. A peak-drive limit matched to what the loop can follow, the guard's
   replica at twice the width (``drive_limit``): 0.3 % at 50 pF and 15.5 %
   at 20 pF, but the guard then holds the output NMOS below the 1.2 mA of the
   boosted point, so the loop bench cannot close the loop there at four
   corners, and the kick at ss_cold rings at 77 mV.
#. A bound on the swing of ``out1``, two opposed diodes from ``out1`` to
   ``out1d`` (``out1_clamp``): no change (23.0 % and 57.3 %), because
   ``out1`` stays within a threshold of ``out1d`` during the edge.
#. A faster loop, Cc1 at three units (``faster_loop``): worse, 29.2 % and
   65.3 %, with the phase margin down to 65.5 degrees at ss_cold.
#. The bypass of the floating source (``bypass``), chosen for the loop
   above: 0.6 % at 50 pF and 0.0 % at 20 pF on the schematic, because the
   output NMOS gate now follows ``gp`` during the edge instead of running
   ahead of the loop.

On the extracted core the worst excursion is 4.7 % at ff_cold, 7.4 % at
ff_cold with 1.62 V, and 12.7 % at 20 pF at ff_cold, where no row applies
(``signoff run``, ``runs/load_ends.txt``).

Stage 2 scaled for gain
-----------------------

Scaling stage 2 in W with L (pair W 40 um, L 1 um, mirror W 40 um, L 2 um),
as planned for the DC gain at ff, 105 C, 1.62 V, added 2 dB to 3 dB of DC
gain but took the least boosted gain margin to 0.2 dB at tt, and the kicks
at tt and ss_cold kept ringing at 0.46 mV and 0.65 mV (variant
``stage2_scaled`` of ``runs/variants.txt``). The slower ``gp`` node of the
larger devices sits inside the Cc2 loop. Stage 2 kept its sizes. The longer
mirror and Mip bank hold the DC gain at 84.5 dB at ff_hot with 1.62 V on the
extracted core (row ``dc_gain_supply``).

Cc1 at six units with the bypass
--------------------------------

The plan was to keep Cc1 at six units. With the bypass in place, six units
lifted the boosted loop peak to +0.6 dB at ff_cold and +0.3 dB at ff_hot,
against -9.9 dB and -6.8 dB with four units (variants ``cc1_six`` and
``bypass`` of ``runs/variants.txt``), and lowered the unity-gain frequency
at ss_hot from 14.4 MHz to 13.1 MHz. Cc1 has four units.

Mirror pole at the ff corners
-----------------------------

With the stage-1 mirror at W 60 um and L 1.5 um, the model put the ``out1d``
pole only 4.2 and 4.0 times above the loop crossover at ff_cold and ff_hot,
against the project's 5 (variant ``mirror_w60`` of ``runs/variants.txt``).
The mirror carries the pair current alone, so it sits in weak inversion and
its gm does not depend on W, while its gate capacitance does. At W 24 um the
ratio is 5.7 at worst on the extracted core (``signoff run``). The tail
node of stage 2 keeps 76 mV of saturation margin at ss_cold
(``headroom`` of ``sim/schematic.toml``).

Bypass resistor at L 0.5 um fails DRC
-------------------------------------

The kit's generator draws ``res_high_po`` of W 1.41 um and L 0.5 um with a
poly body of 0.34 um in Magic, below the 0.35 um of rule poly.1a. A drawn
length of 0.505 um passes DRC but extracts as 0.51 um, outside LVS's 1 %.
Rfs and Rc2 are both L 0.51 um in the schematic and the layout.

Oscillation at 20 pF with a standing load current
-------------------------------------------------

At 20 pF the loop oscillates at every corner once the output carries a
standing current of a few mA. The kicks at the boosted points ring at
172 mV to 262 mV peak-to-peak at worst (``runs/kick_load_ends.txt``), although the 400 mV step at 20 pF
settles at every corner on the extracted core. Not fixed. A standing load
current is allowed at 50 pF only, because at 200 pF the loop fails as well
(datasheet, Operating conditions), and the row is on the pending list.

Input noise of the split-node sinks and sources
-----------------------------------------------

After the split-node repair the input noise at 1 MHz was 32.7 nV/rtHz at
ff_hot and 26.6 nV/rtHz at tt on the schematic. The sinks (nfet_01v8 W 25 um,
L 1 um on ``vbn``) carried 30 % of the amplifier's own noise power each, about
half of it 1/f noise, and the sources 6 % each. On ``vbn`` the sinks cannot
leave the inversion level of the bias reference. The attempts are recorded in
``runs/noise_attempts.txt``:

#. Sinks at L 2 um and W 32 um (``sink_long``): 29.0 nV/rtHz at ff_hot,
   because only the 1/f part falls.
#. Standing current trimmed to 15 uA (``standing_15``): 29.0 nV/rtHz, but the
   boosted gain margin fell to 4.2 dB at ff_hot.
#. Sinks degenerated by 0.1 V in res_high_po, with a diode bias of their own
   (``sink_degenerated``): 23.7 nV/rtHz.
#. Sources degenerated by 0.1 V as well (``sources_degenerated``):
   22.4 nV/rtHz.

The sinks are degenerated by Rbp and Rbn and take their gate from ``vbd``,
the diode Mbd over Rbd fed 10 uA by Msd from ``vbs``. The degeneration of the
sources gained only 1.3 nV/rtHz and needed four more resistors and trunks,
which the drawn core had no room for under 0.03 mm2, so it was left out
(variant ``committed``). The sink resistors went from W 1.41 um to W 0.69 um
at the same resistance for the same reason. The input noise is 22.9 nV/rtHz
at worst (ff_hot) on the extracted core (``signoff sim signoff/railamp.toml``
on commit c62b53e).

Supply rejection through Cc2
----------------------------

The loop holds ``out``, so the output PMOS keeps its Vsg and ``gp`` follows
``vdd`` (0.93 V/V to 0.97 V/V). Cc2 then carries up to 24.6 uA per volt of
supply into ``fb_n`` at ss_hot. With the supply of stage 3 and of ``vbp``
moved alone, the input-referred figure is 100 % of the whole, and stage 1 and
stage 2 add less than 0.5 % (``runs/psrr_paths.txt``, bench ``psrr_paths`` of
``sim/schematic.toml``). The attempts are recorded in
``runs/psrr_attempts.txt``:

#. Cc2 from ``gn`` (``cc2_gn``): 46.1 dB at worst, but the boosted gain
   margin fell to -1.2 dB and the kicks ring at 300 mV.
#. Cc2 split between ``gp`` and ``gn`` (``cc2_split``): 27.8 dB at ss_hot.
#. Two MIM units from ``vdd`` to ``fb_p`` (``supply_cap_mim``): 51.9 dB, but
   the excursion of the 400 mV step rose to 7.6 % at ff_cold.
#. A gate capacitor Mcp (pfet_01v8_lvt W 24 um, L 20 um) through Rcp
   (2 kOhm) from ``vdd`` to ``fb_p`` (``supply_cap``): 40.4 dB.

Mcp injects into ``fb_p`` the supply current that Cc2 injects into ``fb_n``,
so the two cancel at ``out1``, and Rcp keeps the branch off the step edges.
The supply rejection is 39.0 dB at worst (ss_hot) on the extracted core
(same run as above).

Mirror pole margin after the supply branch
------------------------------------------

Mcp, whose gate sits on ``fb_p``, raised the loop crossover at ff_hot from
8.7 MHz to 10.4 MHz (loop bench, schematic), and the model then put the
``out1d`` pole only 4.60 and 4.81 times above the crossover at ff_hot and
ff_cold against 5 (variant ``supply_cap``). Rcp does not change that. The
sources were trimmed to 20 uA while the sinks keep 25 uA, so the mirror
carries 5 uA more, and the margin is 5.47 at worst on the extracted core.

Stage 2 supplying the output stage at balance
---------------------------------------------

``out1`` sat 17 mV to 32 mV below ``out1d``, because stage 2 supplied 5 uA
to 14 uA into ``gp`` at balance (``headroom`` of ``sim/schematic.toml``). The
bank of ``gp`` sources (W 40 um, L 4 um) took its gate from the diode of
``vbp`` (W 10 um, L 1 um), and at the same Vsg the longer device carries 76 %
to 92 % of the current, so the bank gave 45 uA to 54 uA against the 60 uA of
the ``gn`` sinks. The fully differential variant would have to carry that
difference in its common-mode feedback. The bank now has a diode of its own
W 40 um, L 4 um unit (``XMp3`` on ``vbpl``, from a fourth cascoded copy of
the reference), drawn at the ends of the first row of the bank. The remainder
is -2.9 mV to -5.4 mV on the extracted core (row ``stage3_balance``), the
stage-2 pair's own offset and the bank's lower Vsd at ff_hot.

Falling edge after the stage-3 balance
--------------------------------------

With the bank balanced, the 400 mV step at ff_cold undershot 13.2 % on the
extracted core against 4.7 % before, and the 800 mV step 11.9 % at tt (where
no row applies). During the fall Cc1 pulls about 180 uA out of ``fb_p``,
``out1`` clips near ``vdd``, and the outer loop stays open until stage 2
pulls ``gp`` down again. Balanced, stage 2 sits at 20 uA a side and can pull
40 uA out of ``gp``, where the unbalanced stage 2 had 54 uA in hand. Runs on
copies of the extracted netlist with one device changed, outside the
project's records, gave at ff_cold: the bank at 50 uA 7.1 % and at 43 uA
11.7 %, the guard replica at W 0.63 um 6.0 %, the stage-2 tail at 50 uA
5.1 % and at 60 uA 0.0 %. The guard change lowers the DC sink drive, and an
unbalanced bank was the fault to be removed, so the stage-2 tail has six
units (60 uA). Every excursion that a row holds is now below 0.1 % on the
extracted core, the 800 mV step's falling edge, which no row bounds, reaches
2.2 % at tt (``signoff run`` on commit 91b0cea), and the full-swing step's
falling edge
(13 % at tt and 14 % at ff_cold before, design review N26) no longer passes
its final value. The output now drops fast, at up to 6.3 mA, to between
0.37 V and 0.8 V, and then approaches 0.3 V from above (``step_full`` at tt,
ff_cold and ss_hot in the same run).

Common-mode loop of the variant on the gp pole
----------------------------------------------

The plan put the common-mode poles of the variant at ``gp`` (0.3 MHz to 0.5
MHz) and ``out`` (about 0.4 MHz at 50 pF), with the cmfb's own pole below
both. In common mode Cc2 splits no pole, and ``gp`` sees the output
resistance of its stage-2 pair, its source bank and the cmfb's copies, so
``fd_cmloop`` reads the ``gp`` pole at 34 kHz to 64 kHz and the ``out`` pole
at 0.41 MHz to 0.56 MHz (``signoff run signoff/railamp_fd.toml`` on commit
4d18672). The loop takes the ``gp`` pole as its dominant pole and crosses at
180 kHz to 330 kHz with 63 to 72 degrees at 50 pF and at least 55 degrees at
200 pF a side. A crossover at a third of the ``gp`` pole, as the row
``cm_crossover_ratio`` asks, would leave the common mode settling over tens
of microseconds. The cmfb sizes of ``runs/fd_attempts.txt`` (fast mirrors
from 1.75 / 20 to 20 / 20) move the ratio between 3.3 and 29, and the row
stays pending.

Range of the cmfb at the ss corners
-----------------------------------

With the slow path's copies at 1 / 4 of ``dj`` (Mja W 10 um), sinks Mka W 5
um and Re L 145 um, ``ctl`` sat 0.20 V below the top of its window at
ss_cold, and the cmfb took up only 0.5 uA of test current at ss_cold and
ss_hot in one direction, against the 1.9 uA that it supplies at balance
(``fd_headroom`` at the five corners, commit 7343b4a). Copies at 5 / 8
with sinks W 7.5 um still took up only 4.5 uA at ff_hot against twice its
2.6 uA there, copies at 3 / 4 with Re L 145 um lost the common-mode margin
(47 degrees at ff_cold), and three times Cz held ``ctl`` back so long that
the power-up runs ended 0.46 V to 0.87 V off (runs on copies of the netlist
of commit 7343b4a with the sizes changed, outside the project's records). The cell now has
copies at 3 / 4 (Mja W 30 um), sinks W 9 um, Re L 400 um, which keeps the
slow path's zero under the crossover, and Mnac W 4 um, which lowers the
floor of ``ctl``. It takes up 4.5 uA to 5.5 uA of test current into ``gp``
and 5 uA to 12.5 uA out of it, against 1.9 uA to 2.6 uA that it supplies at
balance, and draws 29 uA to 33 uA (``fd_headroom`` at the five corners,
commit 4d18672). The attempt ``fd_cmfb_quarter`` of ``runs/fd_attempts.txt``
is the former cell.

Rising edges of the variant
---------------------------

The variant's steps settle, but their rising edges pass the final value:
2.38 % (400 mV step) and 2.33 % (20 pF a side) at ff_hot, and 12.5 % to
19.3 % for the full-swing step at every corner (``signoff run
signoff/railamp_fd.toml`` on commit 4d18672). Both come from the output
common mode. In the 400 mV step at ff_hot the falling output moves first,
the common mode dips 120 mV for about 40 ns, and the cmfb's correction,
held on ``gp``, returns it about 10 mV high, so the rising output overshoots while
the differential output does not. With both cmfb paths held by large
capacitors on ``fda`` and ``ctl`` the rise is 0.52 % (a run on a copy of
the netlist of commit d17a809, outside the project's records). In the full-swing step at ss_cold the falling output
drops 0.65 V in about 14 ns, Cc1 pulls far more than the 17 uA of
standing current out of ``fb_p1``, which falls to -0.18 V, stage 1's
differential output reverses, and the falling output stalls near 0.7 V for
about 90 ns while the rising one runs on. The differential loop completes
the difference with the rising output alone, so the common mode rises 250
mV and returns only with the common-mode loop.
Recorded attempts (``runs/fd_attempts.txt``): a slower cmfb
(``fd_cmfb_narrow``, no sinks, so no range one way) and both paths scaled
down alike (``fd_cm_scaled``, whose power-up ends 0.79 V off and whose
common-mode margin falls to 46.7 degrees) meet the two 400 mV rows; the
cmfb before this work (``fd_cmfb_main``) brings the full-swing rise to
10.6 % with 8.6 % on the 400 mV step; three times the split-node current
(``fd_split_current``) gives 21.9 %; and a dead-zone clamp on the common
mode (``fd_cm_clamp``) limit-cycles. Stage-1 loads of W 96 um, which keep the
stage-2 tails in saturation through the edge (-0.06 V of margin before),
left 19.0 % at ss_cold (a run on a copy of the netlist of commit 7343b4a,
outside the project's records). The three rows stay
pending.
