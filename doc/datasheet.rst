railamp operational amplifier
=============================

railamp is a rail-to-rail-output, class-AB, three-stage CMOS operational
amplifier for SKY130 (sky130A). In the optical transceiver it drives the gate
of the laser bias-current sink, a load of 50 pF, from one supply of 1.62 V to
1.98 V over -40 C to 105 C. Its main figure is the settling of a 400 mV
inverting step to 0.1 % within 500 ns at every corner.

The frequency compensation is reversed nested indirect compensation with
pole-zero cancellation, the technique of Saxena and Baker, "Design of
multi-stage op-amps with indirect compensation" (sections "Indirect
Compensation in Three-Stage Op-amps" and "Pole-zero cancelled Class-AB Op-amp
2"). Both compensation currents return through the low-impedance middle nodes
of a split-length nfet_01v8_lvt input pair. Each compensation capacitor
(cap_mim_m3_1) has a res_high_po resistor in series.

Block diagram
-------------

::

                 ibias (10 uA in)
                      |
                +-----------+  vbn, vbp, vbnc
                |   bias    |--------------------------------+
                +-----------+                                |
      inp (0.9 V)  +-----------+ out1  +-----------+ gp  +-----------+
      ------------>|  stage1   |======>|  stage2   |---->|  stage3   |---+--> out
      inn -------->| split-len |out1d  | diff pair |     | class AB  |   |
                   +--+-----+--+       +-----------+  |  | FCS, gn   |   |
                fb_n  |     | fb_p                    |  +-----------+   |
                      +-----|---- Rc2 -- Cc2 ---------+                  |
                            +---- Rc1 -- Cc1 ----------------------------+

Stage 1 is an nfet_01v8_lvt pair (W 20 um) whose halves are each split into a
short saturated top device (L 0.15 um) and a triode bottom device (L 1.2 um).
Its load is a pfet_01v8_lvt mirror of 60 um2 a device. A 5 uA bleed sink on
each split node (``fb_p``, ``fb_n``) keeps both top devices conducting when
the pair is overdriven, so the split nodes stay low-impedance during a large
step.
``out1`` is the drain of the ``inn`` half and ``out1d`` the mirror diode on
the ``inp`` half. Stage 2 is an inverting nfet_01v8_lvt differential pair
whose output current enters ``gp``. Its output current is zero at balance, so
the output quiescent current is set by the bias mirrors and the translinear
loops alone.

Stage 3 is a common-source pfet_01v8_lvt and nfet_01v8_lvt output pair. A
floating current source of 60 uA between ``gp`` and ``gn`` is held by one
translinear loop of each flavour at L 0.5 um. A drive guard on ``gn`` (a 1/178
replica of the output NMOS, a sense device against a 1 uA sink, and a
pull-down) acts from 2.4 mA to 3.4 mA of output current and bounds the
undershoot of large falling steps. Cc1 (six 21 um units, 5.4 pF nominal) runs
from ``out`` to ``fb_p`` through Rc1, and Cc2 (two 30 um units, 3.6 pF
nominal) from ``gp`` to ``fb_n`` through Rc2. Cc1 and Cc2 are computed from W,
L and m with the kit's nominal area capacitance.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - ground
     - 0 V, also the substrate
   * - inp
     - input
     - non-inverting input, held at 0.9 V
   * - inn
     - input
     - inverting input, the feedback node
   * - out
     - output
     - 0.2 V to vdd - 0.2 V into 50 pF
   * - ibias
     - input
     - 10 uA reference current into the pin, sunk by an NMOS diode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Condition
     - Value
     - Note
   * - Supply
     - 1.62 V to 1.98 V
     - one supply, 1.8 V typical
   * - Temperature
     - -40 C to 105 C
     -
   * - Reference current
     - 10 uA into ``ibias``
     - fed by the testbenches from a current source with 10 MOhm in parallel
   * - Non-inverting input
     - 0.9 V
     - the only level that has been run
   * - Output range
     - 0.2 V to vdd - 0.2 V
     - incremental gain row
   * - Load
     - 50 pF, and 50 pF to 200 pF for large steps
     - see below
   * - Feedback network
     - gain of -1, 20 kOhm res_high_po (W 1.41 um, L 85.6 um) in and back
     - every testbench places the amplifier in this circuit
   * - Quiescent supply current
     - 460 uA at tt, 354 uA (ss_cold) to 570 uA (ff_hot)
     - extracted, ``runs/quiescent_corners.txt``

The input source of every testbench has 50 Ohm, the steps have 2 ns edges,
and ``inp`` is held at 0.9 V through 1 kOhm.

The load range for large steps is 50 pF to 200 pF. Every step of 100 mV to
800 mV settles at the five corners and at the four crossings with 50 pF and
with 200 pF (``runs/large_step.txt``, schematic), and the 400 mV step settles
at the five corners with 200 pF on the extracted core (``runs/load_ends.txt``).
At 20 pF the 400 mV step leaves a sustained oscillation near 35 MHz on the
extracted core at tt, ff_cold and ff_hot (``runs/load_ends.txt``), and on the
schematic the 800 mV step does so at tt, ss_cold, ss_hot and ff_cold and at
two crossings. The compensation zeros are set by Rc1, Rc2, Cc1, Cc2 and the
split nodes and do not follow the poles p2 and p3, which move with the load. A
light load therefore leaves loop gain near 1 at high frequency while the
output stage carries a large current. With one output device at 1.2 mA and
20 pF the loop gain peak reaches +3.5 dB at ss_cold (``runs/loop_corners.txt``,
extracted), and at ff_hot the quiescent loop gain itself crosses 1 a second
time near 57 MHz with 20 pF (``runs/model_checks.txt``, extracted).

The specification's rows hold at 50 pF. Over the load range the model and the
extracted core show two limits (section Load and supply). The phase margin of
the gain of -1 loop falls below 55 deg at ss_cold above about 130 pF, to
49.0 deg at 200 pF on the extracted core, although the 400 mV step still
settles there in 328 ns. In the model the open-loop unity-gain frequency
falls below 8 MHz at ss_hot above about 155 pF.

Characteristics
---------------

Every figure below is taken on the extracted netlist of the drawn core, in the
gain of -1 with 50 pF, unless its source says otherwise. The corners are
these:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 105 C
     - low

The figures come from the runs listed here. The sign-off figures are those of
one ``make check`` on a clean clone of commit c2d5c51, which the project
overview also lists under Results. The circuit has not changed since commit
fb6da43, and every row that ran there reads the same figures. The records
are kept in ``runs/``, each with the command that wrote it.

.. list-table::
   :header-rows: 1
   :widths: 20 58 22

   * - Run
     - Command or record
     - Netlist
   * - sign-off
     - ``signoff run signoff/railamp.toml`` in ``make check``, commit c2d5c51
     - extracted
   * - core sign-off
     - ``signoff run signoff/railamp_core.toml`` in the same ``make check``
     - extracted
   * - offset record
     - ``runs/offset_300.txt``, 300 mismatch samples at tt
     - schematic
   * - loop record
     - ``runs/loop_corners.txt``, loop bench at the five corners
     - extracted
   * - quiescent record
     - ``runs/quiescent_corners.txt``, quiescent bench at the five corners
     - extracted
   * - large-step record
     - ``runs/large_step.txt`` (``make large-step``)
     - schematic
   * - crossings record
     - ``runs/crossings.txt`` (``make crossings``)
     - schematic
   * - headroom record
     - ``runs/headroom_ss_cold.txt``, headroom bench at ss_cold, 1.62 V and
       1.98 V
     - schematic
   * - zero-ratio record
     - ``runs/zero_ratio_attempts.txt``, sizings up to commit 241f85f
     - schematic
   * - model run
     - the ``model`` bench of the same sign-off run
     - model, with the extracted core beside it
   * - load-ends record
     - ``runs/load_ends.txt`` (``make load-ends``), 400 mV step at 20 pF and
       200 pF
     - extracted
   * - sweep records
     - ``runs/load_sweep.txt`` (``make load-sweep``) and
       ``runs/supply_sweep.txt`` (``make supply-sweep``)
     - model
   * - model-check record
     - ``runs/model_checks.txt`` (``make model-checks``), the points where the
       sweeps predict a row failing
     - extracted
   * - plots
     - ``make plots`` on commit 58947ce
     - extracted

The table holds every row of the specification, its stretch rows, the rows
of the drawn core and the project's own rows, in that order. The limits of
the specification's rows are the specification's. The project's own rows are
marked, and their limits are the project's. A pending row is unmet and
stands on the project's pending list with its reason, and it still runs and
prints its figure.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 9 9 11 14

   * - Row
     - Limit
     - Typical (tt)
     - Worst
     - Worst corner
     - Source
     - Run
     - Status
   * - DC open-loop gain
     - >= 80 dB
     - 85.3 dB
     - 81.8 dB
     - ff_hot
     - extracted
     - sign-off
     - met
   * - Unity-gain frequency into 50 pF
     - >= 8 MHz
     - 21.1 MHz
     - 16.4 MHz
     - ss_hot
     - extracted
     - sign-off
     - met
   * - Phase margin, gain of -1 loop
     - >= 55 deg
     - 100.5 deg
     - 84.1 deg
     - ss_cold
     - extracted
     - sign-off
     - met
   * - Settling of the 400 mV step to 0.1 %, typical corner
     - <= 500 ns
     - 272 ns
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Settling of the 400 mV step to 0.1 %
     - <= 500 ns
     - 272 ns
     - 337 ns
     - ff_hot
     - extracted
     - sign-off
     - met
   * - Incremental gain error, output 0.2 V to vdd - 0.2 V
     - <= 0.5 %
     - 0.034 %
     - 0.096 %
     - ff_hot
     - extracted
     - sign-off
     - met
   * - Quiescent power, reference included
     - <= 1.1 mW
     - 0.845 mW
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Offset sigma, untrimmed, 30 samples
     - <= 4 mV
     - 2.97 mV
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Offset sigma, untrimmed, 300 samples
     - <= 4 mV
     - 3.19 mV
     -
     - tt only
     - schematic
     - offset record
     - met
   * - Model unity-gain frequency against the transistors
     - within 15 %
     - +6.5 %
     - +9.6 %
     - ss_cold
     - model and extracted
     - model run
     - met
   * - PSRR at 1 MHz (stretch)
     - >= 30 dB
     - 23.9 dB
     - 21.9 dB
     - ff_hot
     - extracted
     - sign-off
     - missed
   * - Input noise at 1 MHz (stretch)
     - <= 30 nV/rtHz
     - 18.5 nV/rtHz
     - 24.4 nV/rtHz
     - ff_hot
     - extracted
     - sign-off
     - met
   * - Settling of the drawn core
     - <= 500 ns
     - 272 ns
     - 337 ns
     - ff_hot
     - extracted
     - core sign-off
     - met
   * - DRC and LVS of the drawn core
     - no error, match
     - passed
     -
     -
     - layout
     - core sign-off
     - met
   * - Loop gain positive at DC (own row)
     - +1
     - +1
     - +1
     - every corner
     - extracted
     - sign-off
     - met
   * - Step edges that do not settle (own row)
     - 0
     - 0
     - 0
     - every corner
     - extracted
     - sign-off
     - met
   * - 800 mV step, 0.5 V to 1.3 V, edges that do not settle (own row)
     - 0
     - 0
     - 0
     - every corner
     - extracted
     - sign-off
     - met
   * - Excursion of the 400 mV step (own row)
     - <= 10 %
     - 16.2 %
     - 20.6 %
     - ff_hot
     - extracted
     - sign-off
     - missed, pending
   * - Loop gain peak with one output device at 1.2 mA (own row)
     - <= -6 dB
     - -1.9 dB
     - +0.47 dB
     - ss_cold
     - extracted
     - sign-off
     - missed, pending
   * - Supply current spread (sigma/mean), 30 samples (own row)
     - <= 0.10
     - 0.031
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Supply current of every sample (own row)
     - 258.8 uA to 690 uA
     - 437 uA to 488 uA
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Settling of every sample (own row)
     - <= 500 ns
     - 284 ns worst
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Output after power-up (own row)
     - within 5 mV
     - 2.4 mV
     - 3.3 mV
     - ss_cold
     - extracted
     - sign-off
     - met
   * - Supply current after power-up (own row)
     - within 2 %
     -
     - 0.0001 %
     - ss_cold
     - extracted
     - sign-off
     - met
   * - Lower zero within 1.5 times its pole, fitted at 50 pF (own row)
     - <= 1.5
     - 2.24
     - 2.46
     - ss_hot
     - fit to extracted
     - model run
     - missed, pending
   * - Both doublets above the unity-gain frequency, fitted (own row)
     - >= 1
     - 0.55
     - 0.39
     - ff_hot
     - fit to extracted
     - model run
     - missed, pending
   * - ``gn`` pole over the loop crossover (own row)
     - >= 5
     - 9.98
     - 5.33
     - ss_cold
     - model
     - model run
     - met
   * - Input pole at ``inn`` over the loop crossover (own row)
     - >= 5
     - 17.1
     - 8.65
     - ss_cold
     - model
     - model run
     - met
   * - Stage-1 mirror pole over the loop crossover (own row)
     - >= 5
     - 16.0
     - 12.5
     - ss_cold
     - model
     - model run
     - met

The specification asks for quiescent power and offset on the schematic and for
noise from ``.noise`` on the schematic. All three are judged here on the
extracted netlist, and the offset is also given from 300 schematic samples.
The specification's power row holds at tt alone. At ff_hot the quiescent power
is 1.15 mW (quiescent record).

The offset rows and the rows of samples use fixed-seed mismatch at tt, where
the kit's mismatch models apply. The power-up rows ramp ``vdd`` from 0 V in
the first 10 us of a 40 us run, and compare the output at the end with 0.9 V
and the supply current with that of a run started at the operating point.

Open-loop response
------------------

.. figure:: bode.png
   :width: 640px
   :alt: Open-loop gain and phase at tt and ss_hot

   Open-loop gain A = v(out) / (v(inp) - v(inn)) of the extracted amplifier,
   taken from the closed-loop AC response of the ac bench, at tt and at
   ss_hot, the worst corner for the unity-gain frequency. The dots mark the
   unity-gain frequency.

The plot was made by ``make plots``. It reads 85.3 dB and 21.1 MHz at tt and
83.0 dB and 16.4 MHz at ss_hot, which agree with the sign-off. The phase of A
at its unity-gain frequency is not the stability margin of the amplifier. The
margin is that of the gain of -1 loop, broken at ``inn`` by double injection
in the loop bench.

Step response
-------------

.. figure:: step.png
   :width: 640px
   :alt: Falling and rising output of the 400 mV step at tt and ff_hot

   The 400 mV inverting step of the extracted amplifier (output 1.1 V to
   0.7 V and back), at tt and at ff_hot, the slowest corner. The lower plots
   show the output against its final value, with the 0.1 % band (0.4 mV)
   shaded and the settling time of each edge dotted.

The plot was made by ``make plots``, with the step bench at a relative
tolerance of 1e-5. The rising output settles last, in 272 ns at tt and
337 ns at ff_hot, as in the sign-off. The falling output undershoots by
16.2 % of the step at tt and by 20.6 % at ff_hot, which misses the project's
row of 10 %.

Model
-----

The Python package ``railamp.model`` is a small-signal model of the whole
amplifier in its gain of -1 testbench. It is written as the nodal equations
of the circuit, one group of elements a block, and it takes every parameter
from simulations of the blocks at the corner where it is used.

Stage 1 keeps both halves of the split-length pair. The top device (L
0.15 um) has a transconductance gm_t and a conductance g_top = gm_t + gmbs_t +
gds_t seen from the split node, and the triode bottom device (L 1.2 um) has
gm_b and the conductance g_bottom = gds_b. A current injected at the split node
reaches the stage output only in the share a = g_top / (g_top + g_bottom),
and the node's impedance is R_A = 1 / (g_top + g_bottom). The half acts as one
device of transconductance gm1 = gm_t (1 - a) + gm_b a, so that the
open-loop unity-gain frequency is near gm1 / (2 pi a Cc1). The ``inp`` half
drives ``out1`` through the mirror diode ``out1d``, which gives the mirror
pole. Stage 2 is a transconductance gm2 into ``gp``, half of it through its
own mirror and its pole. Stage 3 is gm3p from ``gp`` and gm3n from ``gn``,
and ``gn`` follows ``gp`` through the floating source as k / (1 + s / w_gn),
which is the ``gn`` pole. The outer branch runs from ``out`` through Rc1 and
Cc1 to ``fb_p``, and the inner one from ``gp`` through Rc2 and Cc2 to
``fb_n``, so that the zeros follow from Rc1 + R_A and Rc2 + R_A and both
capacitors together. Rf, Rin and the gate capacitance at ``inn`` form the
input pole. The transfer function, its poles and its zeros follow from the
nodal matrices by a generalised eigenvalue solution.

The parameters come from five ngspice runs at the corner, each on the
schematic netlists of the leaf cells with its real neighbours as loads:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Run
     - Circuit
     - Parameters
   * - operating point
     - the whole schematic amplifier in the testbench
     - DC levels that bias the other runs
   * - stage 1
     - bias, stage 1, stage 2 as the load of ``out1`` and ``out1d``
     - gm, gmbs and gds of the four pair devices and the mirror, node
       capacitances from the device terminals, ``out1`` impedance, noise
   * - stage 2
     - bias, stage 2 driven at ``out1``, stage 3 and 50 pF as its load
     - gm2, conductance and capacitance at ``gp``, mirror pole, noise
   * - stage 3
     - bias, stage 3 driven at ``gp``, with the load capacitance
     - gm3p, gm3n, the ``gn`` pole, output conductance and capacitance,
       Rf at its bias, noise
   * - compensation
     - the compensation cell driven across each branch
     - Rc1, Cc1, Rc2, Cc2

The device parameters are read by probes on the schematic, because the
extracted netlist has none (design review, case N6). The wiring
capacitance that only the drawn core has is read from the extracted netlist
by net name and added to the nodes of the model. The offset sigma comes from
the kit's threshold mismatch constants and the device areas: in each half
the top device weighs gm_t (1 - a) / gm1, the bottom device gm_b a / gm1,
and the mirror gm_mirror / gm1. The noise at 1 MHz comes from the noise
currents of the three stage runs, carried to the input through the model.
The settling is that of the linear closed loop, so it leaves out slewing.

The ``model`` bench of ``signoff/railamp.toml`` runs all of this at each
corner, runs the ac, loop and step testbenches on the extracted core at the
same corner, and prints both. The locked row holds the model's unity-gain
frequency within 15 % of the extracted core's.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - f_un model
     - f_un extracted
     - Error
     - PM model
     - PM extracted
     - Gain model / extracted
   * - tt
     - 22.5 MHz
     - 21.1 MHz
     - +6.5 %
     - 101.1 deg
     - 100.5 deg
     - 85.2 / 85.3 dB
   * - ss_cold
     - 20.6 MHz
     - 18.8 MHz
     - +9.6 %
     - 81.3 deg
     - 84.1 deg
     - 83.2 / 82.9 dB
   * - ss_hot
     - 18.0 MHz
     - 16.4 MHz
     - +9.5 %
     - 100.8 deg
     - 99.9 deg
     - 83.4 / 83.0 dB
   * - ff_cold
     - 31.1 MHz
     - 31.2 MHz
     - -0.4 %
     - 102.9 deg
     - 103.2 deg
     - 92.0 / 89.4 dB
   * - ff_hot
     - 31.1 MHz
     - 31.1 MHz
     - 0.0 %
     - 105.3 deg
     - 105.8 deg
     - 84.3 / 81.8 dB

The model's settling of the 400 mV step is 259 ns at tt and 342 ns at ff_hot,
against 272 ns and 337 ns on the extracted core. Its offset sigma at tt is
3.10 mV, against 2.97 mV from 30 extracted samples and 3.19 mV from 300
schematic samples. Its input noise at 1 MHz is 18.3 nV/rtHz at tt and
24.7 nV/rtHz at ff_hot, against 18.5 nV/rtHz and 24.4 nV/rtHz from ``.noise``
on the extracted core. The model reads the DC gain 2.6 dB high at ff_cold
and 2.5 dB high at ff_hot. At tt the split ratio a is 0.70 and R_A is
1.33 kOhm. a falls to 0.51 at ss_cold and rises to 0.93 at the ff corners,
where R_A reaches 2.1 kOhm at ff_hot.

Poles and zeros
~~~~~~~~~~~~~~~

The bench also fits six poles and four zeros to the extracted core's
open-loop gain from 1 Hz to 300 MHz, with an rms error of at most 0.04 dB and
0.26 deg. The two lowest zeros are z1 and z2. Each is paired with the nearest
non-dominant pole, and p2 and p3 come out as a complex pair at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - p2, p3
     - z1
     - z2
     - Split 1
     - Split 2
     - Lowest / f_un
   * - tt
     - 26.0 MHz
     - 11.6 MHz
     - 39.5 MHz
     - 2.24
     - 1.52
     - 0.55
   * - ss_cold
     - 18.7 MHz
     - 10.2 MHz
     - 40.3 MHz
     - 1.84
     - 2.16
     - 0.54
   * - ss_hot
     - 21.6 MHz
     - 8.8 MHz
     - 40.4 MHz
     - 2.46
     - 1.87
     - 0.54
   * - ff_cold
     - 32.3 MHz
     - 20.1 MHz
     - 20.1 MHz
     - 1.60
     - 1.60
     - 0.65
   * - ff_hot
     - 27.6 MHz
     - 12.0 MHz
     - 23.4 MHz
     - 2.30
     - 1.18
     - 0.39

The lower zero sits below its pole by 1.6 to 2.5 times and below the
unity-gain frequency at every corner, so both doublet rows are missed. The
zero z1 is near 1 / (2 pi (Rc1 + R_A) Cc1), and a positive Rc1 can only lower
it (design review, case N10). The recorded sizings of
``runs/zero_ratio_attempts.txt`` moved the ratio of the outer zero to the
unity-gain frequency by at most 1.3 times.
The poles that must stay above five times the loop crossover do so at every
corner: the ``gn`` pole by 5.3 times at ss_cold at least, the input pole by
8.7 times and the mirror pole by 12.5 times.

Load and supply
---------------

``make load-sweep`` and ``make supply-sweep`` run the model at the five
corners over the load from 20 pF to 200 pF and over the supply from 1.62 V
to 1.98 V with 50 pF. Each point takes its own block runs.

.. figure:: load_sweep.png
   :width: 640px
   :alt: Model figures over the load at five corners

   Unity-gain frequency, phase margin, settling of the linear 400 mV step and
   the highest loop gain above four times the crossover, against the load
   (model, ``runs/load_sweep.txt``). Dashed lines are the specification's
   limits, which it sets at 50 pF.

.. figure:: supply_sweep.png
   :width: 640px
   :alt: Model figures over the supply at five corners

   The same figures against the supply with 50 pF, at the process and
   temperature of each corner (model, ``runs/supply_sweep.txt``).

The model predicts these rows failing away from the corners' own points,
and each point was run once on the extracted core
(``runs/model_checks.txt``):

.. list-table::
   :header-rows: 1
   :widths: 30 24 23 23

   * - Point
     - Row
     - Model
     - Extracted
   * - ss_cold, 200 pF
     - phase margin >= 55 deg
     - 45.2 deg
     - 49.0 deg
   * - ff_hot, 20 pF
     - phase margin >= 55 deg
     - 40.5 deg, loop gain peak +1.1 dB
     - 52.2 deg, loop gain peak +0.27 dB
   * - ff_hot process and temperature, 1.62 V
     - DC gain >= 80 dB
     - 79.1 dB
     - 77.6 dB

At 20 pF the loop gain of ff_hot crosses 1 a second time, which agrees with
the oscillation of the 400 mV step there (``runs/load_ends.txt``). A small
signal model cannot show that oscillation itself, so the 400 mV step was run
on the extracted core at both ends of the load range. At 200 pF it settles
at every corner, in 328 ns at worst (ss_cold), with 3.6 % excursion. The
phase margin at 200 pF and ss_cold is therefore a small-signal shortfall
outside the specification's 50 pF. The DC gain at ff_hot process and
temperature with 1.62 V is the crossing already listed as unmet below. The
unity-gain frequency in the model falls from 8.4 MHz at 140 pF to 6.9 MHz at
200 pF at ss_hot, and the specification sets its 8 MHz at 50 pF.

Layout
------

.. figure:: railamp_core.png
   :width: 320px
   :alt: Drawn core of railamp

   The drawn core, written by ``make layout-png`` from the GDS of
   ``make layout``.

The whole amplifier is drawn by one Magic Tcl script with the kit's device
generators. Stage 1 is a common-centroid array of two rows with dummies at
both ends, and each half keeps its split-length pair on one diffusion strip.
The mirror loads are interdigitated, and the translinear stack devices are
interdigitated with the output devices. Cc1 and Cc2 keep their bottom plates on
``fb_p`` and ``fb_n``, where the plate's capacitance meets a low impedance.
The core measures 114.4 um by 222.7 um (0.0255 mm2) and passes DRC and LVS
(core sign-off).

Changes from the published design
---------------------------------

The published circuits were built in a 0.5 um CMOS process and run at 2 V to
3 V with loads of 30 pF and 500 pF (Saxena and Baker, sections "Chip 2:
Low-VDD 3-Stage Op-amps" and "Performance Comparison"). railamp keeps the
topology of the single-gain-path class-AB op-amp with a floating current
source (section "Pole-zero cancelled Class-AB Op-amp 2") and changes the
points below.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Change
     - railamp
     - Reason
   * - Supply
     - 1.62 V to 1.98 V in SKY130, against 2 V to 3 V in 0.5 um CMOS.
     - The transceiver's supply is 1.62 V to 1.98 V, and the SKY130 core
       devices are 1.8 V devices.
   * - Device flavours
     - Every stacked PMOS is pfet_01v8_lvt, and both signal pairs are
       nfet_01v8_lvt. Each translinear loop uses one flavour and L 0.5 um for
       its stack, its floating-source device and its output device.
     - A standard-Vt PMOS needs over 1 V of Vsg at ss and -40 C, so a stacked
       PMOS load or translinear stack does not fit in 1.62 V (design review,
       case R1). Flavours mixed within a loop move the output quiescent
       current by a factor of several across corners (case R2).
   * - Gain split without cascodes
     - No signal-path device is cascoded. The gain comes from three simple
       stages, a split-length pair with a mirror load, a differential pair
       with a mirror load and a common-source output pair.
     - At 1.62 V and ss_cold the stacks keep only about 0.1 V of saturation
       margin (0.129 V at the stage 1 tail, 0.149 V at the stage 2 tail and
       0.103 V at the source that feeds the NMOS stack, headroom record). A
       cascode does not fit, and the specification's 80 dB must come from
       three stages.
   * - Split-length sizing
     - Pair halves of W 20 um with a top device of L 0.15 um and a bottom
       device of L 1.2 um, near the first inversion level. A 5 uA bleed sink
       on each split node.
     - The pole at ``inn`` (Rf || Rin with the pair's gate capacitance,
       0.17 pF at ss_cold in the headroom record) must stay well above the
       loop crossover of 4.6 MHz to 8.6 MHz (loop record). A stronger
       inversion level raises the offset sigma to about 4.3 mV (design
       failures, "Outer compensation zero below the unity-gain frequency").
       The bleed sinks keep the split nodes low-impedance when the pair is
       overdriven, so that both compensation branches keep working during a
       large step (design failures, "Sustained oscillation after large
       steps").
   * - Output drive guard in place of a clamp
     - A guard on ``gn`` turns on a pull-down from 2.4 mA (ff_hot) to 3.4 mA
       of output current. Its pull-down carries at most 0.5 nA with the output
       at 0.2 V, 0.9 V and vdd - 0.2 V at the five corners (guard bench of
       ``sim/schematic.toml``, schematic).
     - ``gn`` is discharged only by its 60 uA sink while the output NMOS
       carries 4 mA to 5 mA, so without the guard the falling edge undershot by
       up to 96 % at ff_cold on the schematic. A clamp conducts at the
       quiescent point and loads ``gp`` and ``gn``, which costs DC gain
       (design failures, "Undershoot of the 400 mV step").
   * - Pole-zero placement
     - Rc1 and Rc2 are short (W 1.41 um, L 1.15 um and L 1.85 um, 0.54 kOhm
       and 0.70 kOhm at tt), so that the zeros are set mostly by R_A and the
       capacitors. The zeros stay below p2 and p3 (section Poles and zeros).
     - A positive series resistor only lowers a zero, so it cannot put the
       zeros on p2 and p3 (design review, case N10).
   * - Drawable passives
     - Every res_high_po is 1.41 um wide. Cc1 is an array of six 21 um
       cap_mim_m3_1 units and Cc2 of two 30 um units, each with m on the kit
       device.
     - The kit's generators draw res_high_po only at widths of 0.35, 0.69,
       1.41, 2.85 and 5.73 um, and cap_mim_m3_1 only up to 30 um a side. A
       resistor of another width cannot match in LVS (design review, case
       N3).
   * - Load
     - 50 pF, with large steps settled from 50 pF to 200 pF.
     - The gate of the laser bias-current sink is 50 pF. The range is bounded
       below by the oscillation at 20 pF (Operating conditions).

Minimum supply of the output stage
----------------------------------

The output stage needs the most supply at ss and -40 C, where the PMOS
translinear stack leaves ``vpcas`` at vdd minus two Vsg. ``vpcas`` must stay at
least 50 mV above the Vdsat of the device that sinks it, and the current
source that feeds the NMOS stack at ``vncas`` is held to the same 50 mV. The
headroom record gives both margins at ss_cold at two supplies:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Margin (Vds - Vdsat)
     - 1.62 V
     - 1.98 V
     - 50 mV at
   * - ``vpcas`` sink
     - 0.116 V
     - 0.468 V
     - 1.55 V
   * - ``vncas`` source
     - 0.103 V
     - 0.453 V
     - 1.57 V

Each margin rises by about 0.97 V per volt of supply. The last column is the
supply at which the margin falls to 50 mV, extrapolated linearly from the two
operating points and not simulated at that supply. The minimum supply of the
output stage is therefore 1.57 V at ss and -40 C, 50 mV below the lowest
specified supply of 1.62 V. Every other margin of the headroom record is at
least 0.10 V at 1.62 V. Of those that fall with the supply, the stage 2 tail
comes next, and it reaches its own 0.1 V at 1.56 V by the same
extrapolation.

Unmet and stretch rows
----------------------

In the sign-off run, ``signoff/railamp.toml`` ends in ``SIGNOFF OPEN``, which
means that every row that fails there stands on the pending list of the
project. The drawn core (``signoff/railamp_core.toml``) ends in
``SIGNOFF PASS``. With the release bars (``make release-check``,
``runs/release_check.txt``) the amplifier's sign-off fails on four rows,
``hf_peak_boost``, ``step_excursion``, ``doublet_split`` and
``doublets_beyond_ugf``, so no release can be cut yet. The rows and cases below are unmet or open, and the two
stretch rows are given with them.

* The excursion of the 400 mV step is 20.6 % at ff_hot on the extracted core,
  against the project's 10 %. The schematic reads 7.3 % at worst
  (``runs/stability_attempts.txt``).
* The loop gain peak with one output device at 1.2 mA is +0.47 dB at ss_cold on
  the extracted core and +2.8 dB on the schematic, against the project's
  -6 dB, after the recorded attempts of ``runs/stability_attempts.txt``.
* Both doublet rows are missed. The lower zero sits 1.6 to 2.5 times
  below its pole and at 0.39 to 0.65 times the unity-gain frequency (section
  Poles and zeros).
* The PSRR at 1 MHz is a stretch row and is missed at every corner, 23.9 dB at
  tt and 21.9 dB at ff_hot. It gates nothing.
* The input noise at 1 MHz is a stretch row and is met, 24.4 nV/rtHz at
  ff_hot against 30 nV/rtHz.
* At the crossings the DC gain is 78.8 dB at ff, 105 C and 1.62 V, below the
  specification's 80 dB, and the excursion of the 400 mV step is 10.7 % at
  ss, -40 C and 1.98 V (crossings record, schematic). On the extracted core
  the DC gain at ff, 105 C and 1.62 V is 77.6 dB (model-check record).
* Below 50 pF large steps are not supported. At 20 pF the 400 mV step
  oscillates on the extracted core at tt, ff_cold and ff_hot (Operating
  conditions).
* Above about 130 pF the phase margin at ss_cold is below 55 deg, 49.0 deg at
  200 pF on the extracted core, although large steps settle there (section
  Load and supply).
* The fully differential variant with common-mode feedback in the output
  stage is not built.
