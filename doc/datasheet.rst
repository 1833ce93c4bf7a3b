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
of a split-length nfet_01v8_lvt input pair, and a standing current through
each top device keeps those nodes low-impedance during large steps. Each
compensation capacitor (cap_mim_m3_1) has a res_high_po resistor in series.

Block diagram
-------------

::

                 ibias (10 uA in)
                      |
                +-----------+  vbn, vbp, vbs
                |   bias    |--------------------------------+
                +-----------+                                |
      inp (0.9 V)  +-----------+ out1  +-----------+ gp  +-----------+
      ------------>|  stage1   |======>|  stage2   |---->|  stage3   |---+--> out
      inn -------->| split-len |out1d  | diff pair |     | class AB  |   |
                   +--+-----+--+       +-----------+  |  | FCS, gn   |   |
                fb_n  |     | fb_p                    |  +-----------+   |
                      +-----|---- Rc2 -- Cc2 ---------+                  |
                            +---- Rc1 -- Cc1 ----------------------------+

Stage 1 is an nfet_01v8_lvt pair whose halves are each split into a
saturated top device (W 60 um, L 0.35 um) and a triode bottom device (W 20 um,
L 1.2 um). Its load is a pfet_01v8_lvt mirror of W 24 um and L 1.5 um. Each
top device carries a standing current of 25 uA beyond the pair's signal
current. The current is sunk at the split node (``fb_p``, ``fb_n``) by a
matched nfet_01v8 sink (``XMbp``, ``XMbn``, W 25 um, L 1 um) and returned into
``out1d`` and ``out1`` by a matched pfet_01v8_lvt source (``XMsp``, ``XMsn``,
W 80 um, L 2 um), so the mirror load still carries only the pair's current.
The sources take their gate from ``vbs``, which a branch of the bias cell
(``XMc2``, ``XMb2`` and the diode ``XMp2`` of W 32 um, L 2 um) sets from the
reference current. ``vbs`` is internal and is not a port.
``out1`` is the drain of the ``inn`` half and ``out1d`` the mirror diode on
the ``inp`` half. Stage 2 is an inverting nfet_01v8_lvt differential pair
whose output current enters ``gp``. Its output current is zero at balance, so
the output quiescent current is set by the bias mirrors and the translinear
loops alone.

Stage 3 is a common-source pfet_01v8_lvt and nfet_01v8_lvt output pair. A
floating current source of 60 uA between ``gp`` and ``gn`` is held by one
translinear loop of each flavour at L 0.5 um. The current source of ``gp`` is
a bank of six pfet_01v8_lvt devices of W 40 um and L 4 um (``XMip0`` to
``XMip5``). Cfs (cap_mim_m3_1, two 30 um units, about 3.6 pF nominal) in
series with Rfs (res_high_po, W 1.41 um, L 0.51 um) bypasses the floating
source from ``gp`` to ``gn``, so ``gn`` follows ``gp`` at high frequency also
when the output NMOS sinks several mA and the floating-source NMOS is cut off.
A drive guard on ``gn`` (a 1/178 replica of the output NMOS, a sense device
against a 1 uA sink, and a pull-down) acts during large falling steps and
bounds their undershoot (section Output drive). Cc1 (four 21 um units, about
3.6 pF nominal) runs from ``out`` to ``fb_p`` through Rc1 (L 1.15 um), and Cc2
(two 30 um units, about 3.6 pF nominal) from ``gp`` to ``fb_n`` through Rc2
(L 0.51 um). Both resistors are res_high_po of W 1.41 um. Cc1, Cc2 and Cfs are
computed from W, L and m with the kit's nominal area capacitance.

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
     - 50 pF. Steps settle from 20 pF to 200 pF, and a standing load current
       is allowed from 50 pF to 200 pF.
     - see below
   * - Feedback network
     - gain of -1, 20 kOhm res_high_po (W 1.41 um, L 85.6 um) in and back
     - every testbench places the amplifier in this circuit
   * - Quiescent supply current
     - 477 uA to 549 uA over 30 mismatch samples at tt
     - extracted, sign-off run. 416 uA to 607 uA at the four crossings on the
       schematic (crossings record).

The input source of every testbench has 50 Ohm, the steps have 2 ns edges,
and ``inp`` is held at 0.9 V through 1 kOhm.

Without a standing load current, steps settle from 20 pF to 200 pF. Every step
of 100 mV to 800 mV settles at the five corners and at the four crossings
with 20 pF, 50 pF and 200 pF on the schematic, the slowest edge in 486 ns
(800 mV at ss_hot with 200 pF, large-step record). On the extracted core the
400 mV step settles at the five corners with 20 pF and with 200 pF
(load-ends record), and the rows ``step20_settled`` and ``step_full_settled``
hold the 400 mV step at 20 pF and the full-swing step at 50 pF at every corner
(sign-off run). No row bounds the excursion away from 50 pF. On the extracted
core the excursion of the 400 mV step reaches 12.7 % at 20 pF (ff_cold) and
11.5 % to 14.4 % at 200 pF (load-ends record).

With a standing load current the load must be 50 pF to 200 pF. At 20 pF the
loop oscillates at every corner once the output carries a standing current of
a few mA. The kick bench asks 1.2 mA, 2.5 mA and 4 mA of the output in each
direction and applies a 10 mV input step, and at 20 pF the worst of these
points is left ringing with 199 mV to 356 mV peak-to-peak, always with
1.2 mA of sink (kick record, extracted). At 50 pF the same points settle
(row ``boost_ring``). The compensation zeros are set by Rc1, Rc2, Cc1, Cc2 and
the split nodes and do not follow the poles p2 and p3, which move with the
load and with the output current. This case stands on the project's pending
list.

The specification's rows hold at 50 pF. Over the load range the model and the
extracted core show two limits (section Load and supply). The phase margin of
the gain of -1 loop at ss_cold falls below 55 deg between 100 pF and 140 pF
in the model, and to 44.8 deg at 200 pF on the extracted core, although the
400 mV step still settles there. In the model the open-loop unity-gain
frequency falls below 8 MHz at ss_cold and ss_hot with 200 pF.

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
one ``signoff run signoff/railamp.toml`` on commit 4e3205a, and the core
sign-off is ``signoff run signoff/railamp_core.toml`` on the same commit. The
records are kept in ``runs/``, each with the command that wrote it. Every
record was written on commit 4e3205a except the headroom, stability and
zero-ratio records, which hold earlier circuits and are kept for their
history.

.. list-table::
   :header-rows: 1
   :widths: 20 58 22

   * - Run
     - Command or record
     - Netlist
   * - sign-off
     - ``signoff run signoff/railamp.toml``, commit 4e3205a
     - extracted
   * - core sign-off
     - ``signoff run signoff/railamp_core.toml``, commit 4e3205a
     - extracted
   * - model run
     - the ``model`` bench of the sign-off run
     - model, with the extracted core beside it
   * - offset record
     - ``runs/offset_300.txt``, 300 mismatch samples at tt
     - schematic
   * - large-step record
     - ``runs/large_step.txt`` (``make large-step``)
     - schematic
   * - crossings record
     - ``runs/crossings.txt`` (``make crossings``)
     - schematic
   * - load-ends record
     - ``runs/load_ends.txt`` (``make load-ends``), 400 mV step at 20 pF and
       200 pF
     - extracted
   * - drive record
     - ``runs/drive.txt`` (``make drive``), drive bench at the five corners
     - extracted
   * - kick record
     - ``runs/kick_load_ends.txt``, kick bench at the five corners with 20 pF
     - extracted
   * - variants record
     - ``runs/variants.txt`` (``make variants``), variants of the circuit at
       the five corners
     - schematic
   * - sweep records
     - ``runs/load_sweep.txt`` (``make load-sweep``) and
       ``runs/supply_sweep.txt`` (``make supply-sweep``)
     - model
   * - model-check record
     - ``runs/model_checks.txt`` (``make model-checks``), the ends of the
       load range and the low supply at ff_hot
     - extracted
   * - split record
     - ``runs/split.txt`` (``make split``), split bench at the five corners
     - schematic
   * - headroom record
     - ``runs/headroom_ss_cold.txt``, headroom bench at ss_cold, 1.62 V and
       1.98 V, circuit of commit fb6da43
     - schematic
   * - stability record
     - ``runs/stability_attempts.txt``, sizings before the split-node
       current
     - schematic
   * - zero-ratio record
     - ``runs/zero_ratio_attempts.txt``, sizings up to commit 241f85f
     - schematic
   * - plots
     - ``make plots`` on commit 6daf15f, with the circuit of 4e3205a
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
     - 95.4 dB
     - 87.4 dB
     - ff_hot
     - extracted
     - sign-off
     - met
   * - Unity-gain frequency into 50 pF
     - >= 8 MHz
     - 19.8 MHz
     - 14.9 MHz
     - ss_hot
     - extracted
     - sign-off
     - met
   * - Phase margin, gain of -1 loop
     - >= 55 deg
     - 87.8 deg
     - 77.3 deg
     - ss_cold
     - extracted
     - sign-off
     - met
   * - Settling of the 400 mV step to 0.1 %, typical corner
     - <= 500 ns
     - 170 ns
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Settling of the 400 mV step to 0.1 %
     - <= 500 ns
     - 170 ns
     - 217 ns
     - ss_hot
     - extracted
     - sign-off
     - met
   * - Incremental gain error, output 0.2 V to vdd - 0.2 V
     - <= 0.5 %
     - 0.012 %
     - 0.049 %
     - ff_hot
     - extracted
     - sign-off
     - met
   * - Quiescent power, reference included
     - <= 1.1 mW
     - 0.935 mW
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Offset sigma, untrimmed, 30 samples
     - <= 4 mV
     - 1.95 mV
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Offset sigma, untrimmed, 300 samples
     - <= 4 mV
     - 2.00 mV
     -
     - tt only
     - schematic
     - offset record
     - met
   * - Model unity-gain frequency against the transistors
     - within 15 %
     - +3.1 %
     - +5.7 %
     - ss_cold
     - model and extracted
     - model run
     - met
   * - PSRR at 1 MHz (stretch)
     - >= 30 dB
     - 24.2 dB
     - 22.0 dB
     - ss_hot
     - extracted
     - sign-off
     - missed
   * - Input noise at 1 MHz (stretch)
     - <= 30 nV/rtHz
     - 26.2 nV/rtHz
     - 32.1 nV/rtHz
     - ff_hot
     - extracted
     - sign-off
     - missed
   * - Settling of the drawn core
     - <= 500 ns
     - 170 ns
     - 217 ns
     - ss_hot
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
   * - Loop gain peak with one output device at 1.2 mA (own row)
     - <= -6 dB
     - -5.3 dB
     - -4.0 dB
     - ss_cold
     - extracted
     - sign-off
     - missed, pending
   * - Excursion of the 400 mV step (own row)
     - <= 10 %
     - 0.0 %
     - 4.7 %
     - ff_cold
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
   * - Gain margin at six boosted points, 1.2 mA, 2.5 mA and 4 mA each way
       (own row)
     - >= 6 dB
     - 6.8 dB
     - 6.7 dB
     - ff_hot
     - extracted
     - sign-off
     - met
   * - Ringing after a 10 mV kick at the six boosted points (own row)
     - <= 1 mV
     - 1.3e-8 mV
     - 1.3e-8 mV
     - ff_cold
     - extracted
     - sign-off
     - met
   * - Full-swing step, 0.3 V to vdd - 0.3 V, edges that do not settle
       (own row)
     - 0
     - 0
     - 0
     - every corner
     - extracted
     - sign-off
     - met
   * - 400 mV step at 20 pF, edges that do not settle (own row)
     - 0
     - 0
     - 0
     - every corner
     - extracted
     - sign-off
     - met
   * - DC open-loop gain at 1.62 V and 1.98 V (own row)
     - >= 80 dB
     - 93.9 dB (1.62 V), 96.7 dB (1.98 V)
     - 84.5 dB
     - ff_hot, 1.62 V
     - extracted
     - sign-off
     - met
   * - Excursion of the 400 mV step at 1.62 V and 1.98 V (own row)
     - <= 10 %
     - 0.0 %
     - 7.4 %
     - ff_cold, 1.62 V
     - extracted
     - sign-off
     - met
   * - Supply current spread (sigma/mean), 30 samples (own row)
     - <= 0.10
     - 0.037
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Supply current of every sample (own row)
     - 258.8 uA to 690 uA
     - 477 uA to 549 uA
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Settling of every sample (own row)
     - <= 500 ns
     - 177 ns worst
     -
     - tt only
     - extracted
     - sign-off
     - met
   * - Lower zero within 1.5 times its pole, fitted at 50 pF (own row)
     - <= 1.5
     - 1.17
     - 1.40
     - ss_hot
     - fit to extracted
     - model run
     - met
   * - Both doublets above the unity-gain frequency, fitted (own row)
     - >= 1
     - 1.02
     - 0.54
     - ss_cold
     - fit to extracted
     - model run
     - missed, pending
   * - ``gn`` pole over the loop crossover (own row)
     - >= 5
     - 35.7
     - 6.4
     - ff_hot
     - model
     - model run
     - met
   * - Input pole at ``inn`` over the loop crossover (own row)
     - >= 5
     - 7.8
     - 6.5
     - ff_cold
     - model
     - model run
     - met
   * - Stage-1 mirror pole over the loop crossover (own row)
     - >= 5
     - 6.9
     - 5.7
     - ff_cold
     - model
     - model run
     - met
   * - Output after power-up (own row)
     - within 5 mV
     - 0.9 mV
     - 1.5 mV
     - ff_hot
     - extracted
     - sign-off
     - met
   * - Supply current after power-up (own row)
     - within 2 %
     - 0.0 %
     - 0.0001 %
     - ff_cold
     - extracted
     - sign-off
     - met

The specification asks for quiescent power and offset on the schematic and for
noise from ``.noise`` on the schematic. All three are judged here on the
extracted netlist, and the offset is also given from 300 schematic samples.
The specification's power row holds at tt alone. At ff, 105 C and 1.98 V with
high resistors and capacitors the schematic draws 1.22 mW (crossings record).

The boosted points ask a current of the output through a resistor from
``out`` to either rail. The loop gain peak row takes the highest loop gain
from four times the crossover to 1 GHz with one output device at 1.2 mA. The
gain margin row takes the least margin at the loop gain's -180 degree
crossings above the first unity crossing, over all six points. The kick row
holds what is left of a 10 mV input step over the last 200 ns of a 1.5 us run
at the same points, because a loop gain with right-half-plane poles can show
a margin and still oscillate.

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

The plot is made by ``make plots``. In the sign-off run the open-loop gain is
95.4 dB and the unity-gain frequency 19.8 MHz at tt, and 92.5 dB and 14.9 MHz
at ss_hot. The phase of A at its unity-gain frequency is not the stability
margin of the amplifier. The margin is that of the gain of -1 loop, broken at
``inn`` by double injection in the loop bench.

Step response
-------------

.. figure:: step.png
   :width: 640px
   :alt: Falling and rising output of the 400 mV step at tt and ff_hot

   The 400 mV inverting step of the extracted amplifier (output 1.1 V to
   0.7 V and back), at tt and at ff_hot. The lower plots show the output
   against its final value, with the 0.1 % band (0.4 mV) shaded and the
   settling time of each edge dotted.

The plot is made by ``make plots``, with the step bench at a relative
tolerance of 1e-5. In the sign-off run the falling output settles last, in
170 ns at tt and 188 ns at ff_hot, and neither edge goes beyond its final
value by more than 0.001 % of the step at these two corners. The slowest
corner is ss_hot, at 217 ns. The largest excursion is 4.7 % at ff_cold, and
7.4 % at ff_cold with 1.62 V, against the project's 10 %.

Output drive
------------

The DC drive is the largest load current in each direction that keeps the
output within 10 mV of 0.9 V (drive record, extracted). The peak load current
is the largest current into the load capacitance over both edges of a step
bench (sign-off run, extracted). At every corner it flows on the falling edge,
where the output NMOS sinks it.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 18 20

   * - Corner
     - DC sink
     - DC source
     - Peak, 400 mV step, 50 pF
     - Peak, 400 mV step, 20 pF
     - Peak, full-swing step, 50 pF
   * - tt
     - 2.67 mA
     - 6.46 mA
     - 1.92 mA
     - 1.02 mA
     - 5.74 mA
   * - ss_cold
     - 3.25 mA
     - 7.42 mA
     - 1.86 mA
     - 0.95 mA
     - 4.34 mA
   * - ss_hot
     - 3.27 mA
     - 4.39 mA
     - 1.48 mA
     - 0.83 mA
     - 3.64 mA
   * - ff_cold
     - 2.31 mA
     - 9.49 mA
     - 2.49 mA
     - 1.31 mA
     - 5.88 mA
   * - ff_hot
     - 2.16 mA
     - 5.08 mA
     - 1.67 mA
     - 0.95 mA
     - 4.39 mA

Over the five corners the output sinks at least 2.16 mA (ff_hot) and
sources at least 4.39 mA (ss_hot) of DC load current. The drive guard is
a transient limit. It pulls ``gn`` down when the output NMOS runs
ahead of the loop on a large falling edge, which bounds the undershoot
(design failures, "Undershoot of the 400 mV step"). During the edge the
output sinks more than its DC figure, up to 5.88 mA at ff_cold in the
full-swing step, where the DC sink figure is 2.31 mA, so the DC figures do
not bound the current of a step.

Model
-----

The Python package ``railamp.model`` is a small-signal model of the whole
amplifier in its gain of -1 testbench. It is written as the nodal equations
of the circuit, one group of elements a block, and it takes every parameter
from simulations of the blocks at the corner where it is used.

Stage 1 keeps both halves of the split-length pair. The top device (L
0.35 um) has a transconductance gm_t and a conductance g_top = gm_t + gmbs_t +
gds_t seen from the split node, and the triode bottom device (L 1.2 um) has
gm_b and the conductance g_bottom = gds_b. The sink of the standing current is
a third path out of the split node with the conductance g_sink, and the
source adds its conductance at the drain node. A current injected at the
split node reaches the stage output only in the share a = g_top / (g_top +
g_bottom + g_sink), and the node's impedance is R_A = 1 / (g_top + g_bottom +
g_sink). The half acts as one device of transconductance gm1 = gm_t (1 - a) +
gm_b a, so that the open-loop unity-gain frequency is near gm1 / (2 pi a Cc1).
The ``inp`` half drives ``out1`` through the mirror diode ``out1d``, which
gives the mirror pole. Stage 2 is a transconductance gm2 into ``gp``, half of
it through its own mirror and its pole. Stage 3 is gm3p from ``gp`` and gm3n
from ``gn``. ``gn`` is a node of its own with its conductance and
capacitance, driven from ``gp`` by the floating source's transconductance
behind one pole and tied to ``gp`` by Cfs in series with Rfs. The outer
branch runs from ``out`` through Rc1 and Cc1 to ``fb_p``, and the inner one
from ``gp`` through Rc2 and Cc2 to ``fb_n``, so that the zeros follow from
Rc1 + R_A and Rc2 + R_A and both capacitors together. Rf, Rin and the gate
capacitance at ``inn`` form the input pole. The transfer function, its poles
and its zeros follow from the nodal matrices by a generalised eigenvalue
solution.

The parameters come from six ngspice runs at the corner, each on the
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
   * - bypass
     - Cfs and Rfs between ``gp`` and ``gn`` at their operating point
     - Cfs, Rfs
   * - stage 1
     - bias, stage 1, stage 2 as the load of ``out1`` and ``out1d``
     - gm, gmbs and gds of the four pair devices, the sinks, the sources and
       the mirror, node capacitances from the device terminals, ``out1``
       impedance, noise
   * - stage 2
     - bias, stage 2 driven at ``out1``, stage 3 and 50 pF as its load
     - gm2, conductance and capacitance at ``gp``, mirror pole, noise
   * - stage 3
     - bias, stage 3 driven at ``gp``, with the load capacitance
     - gm3p, gm3n, conductance and capacitance of ``gn``, the floating
       source's drive of ``gn``, output conductance and capacitance, Rf at
       its bias, noise
   * - compensation
     - the compensation cell driven across each branch
     - Rc1, Cc1, Rc2, Cc2

The device parameters are read by probes on the schematic, because the
extracted netlist has none (design review, case N6). The wiring
capacitance that only the drawn core has is read from the extracted netlist
by net name and added to the nodes of the model, and the wiring on ``gn`` goes
into the stage-3 run. The offset sigma comes from the kit's threshold
mismatch constants and the device areas. In each half the top device weighs
gm_t (1 - a) / gm1, the bottom device gm_b a / gm1, the sink gm_sink a / gm1,
the source gm_source / gm1 and the mirror gm_mirror / gm1. The noise at 1 MHz
comes from the noise currents of the three stage runs, carried to the input
through the model. The settling is that of the linear closed loop, so it
leaves out slewing.

The bypass makes ``gn`` / ``gp`` a pole and a zero close together near the
loop band, so no single pole stands for ``gn``. The ``gn`` pole row takes the
lower of two readings, the frequency where ``gn`` lags ``gp`` by 45 degrees
in the stage-3 run and the one pole that lags as much as ``gn`` at the
crossover.

The ``model`` bench of ``signoff/railamp.toml`` runs all of this at each
corner, runs the ac, loop and step testbenches on the extracted core at the
same corner, and prints both. The locked row holds the model's unity-gain
frequency within 15 % of the extracted core's. The model's gain, phase
margin, settling, offset and noise are printed as well and are held to no
row.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - f_un extracted
     - Model error
     - ``gn`` pole / crossover
     - ``inn`` pole / crossover
     - Mirror pole / crossover
   * - tt
     - 19.8 MHz
     - +3.1 %
     - 35.7
     - 7.8
     - 6.9
   * - ss_cold
     - 16.1 MHz
     - +5.7 %
     - 143
     - 6.8
     - 8.8
   * - ss_hot
     - 14.9 MHz
     - +3.6 %
     - 177
     - 9.1
     - 8.2
   * - ff_cold
     - 28.5 MHz
     - +3.0 %
     - 9.6
     - 6.5
     - 5.7
   * - ff_hot
     - 23.7 MHz
     - +3.6 %
     - 6.4
     - 8.9
     - 5.7

The model reads the unity-gain frequency 3.0 % to 5.7 % above the extracted
core at the five corners (model run). The ``gn`` pole is far above the
crossover at the ss corners and comes closest at the ff corners, 6.4 times at
ff_hot. The input pole and the mirror pole keep at least 6.5 and 5.7 times
the crossover, both at ff_cold.

The split bench (split record, schematic) reads the split node directly.
Over the five corners g_top / gm1 is 3.23 to 3.45, the split ratio a is 0.78
to 0.84, R_A is 0.64 kOhm to 0.93 kOhm, and the bottom device keeps
Vds / Vdsat at 0.38 to 0.48, so it stays in triode at every corner.

Poles and zeros
~~~~~~~~~~~~~~~

The bench also fits six poles and four zeros to the extracted core's
open-loop gain from 1 Hz to 300 MHz. The two lowest zeros are z1 and z2. Each
is paired with the nearest non-dominant pole. The split of a doublet is the
ratio of its zero and its pole, the larger over the smaller, and its position
is the lower of the two over the unity-gain frequency.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Larger split of the two doublets
     - Lower position of the two doublets
   * - tt
     - 1.17
     - 1.02
   * - ss_cold
     - 1.25
     - 0.54
   * - ss_hot
     - 1.40
     - 0.995
   * - ff_cold
     - 1.02
     - 0.96
   * - ff_hot
     - 1.06
     - 0.85

Each zero lies within 1.40 times its pole at every corner, so the row
``doublet_split`` is met. The lower doublet lies below the unity-gain
frequency at four corners, at 0.54 times f_un at ss_cold, so
``doublets_beyond_ugf`` is missed. The zero z1 is near 1 / (2 pi (Rc1 + R_A)
Cc1), and a positive Rc1 can only lower it (design review, case N10). The
recorded sizings of the zero-ratio record moved the ratio of the outer zero
to the unity-gain frequency by at most 1.3 times. Among the variants of the
variants record whose model ran, none puts the lower doublet above f_un at
every corner.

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

Over the supply at 50 pF every figure that the specification bounds stays
inside its limit in the model. The lowest DC gain is 86.1 dB at ff_hot
process and temperature with 1.62 V, the lowest unity-gain frequency
15.4 MHz at ss_hot and the lowest phase margin 75.1 deg at ss_cold, both at
1.62 V (sweep records).

Over the load the model shows two limits. The phase margin at 200 pF is below
55 deg at four corners, 42.8 deg at ss_cold to 53.6 deg at ss_hot, and only
ff_hot keeps 56.0 deg. At ss_cold it falls below 55 deg between 100 pF and
140 pF. The unity-gain frequency falls below 8 MHz at 200 pF at ss_cold
(7.8 MHz) and ss_hot (6.7 MHz), and the specification sets its 8 MHz at
50 pF. Toward 20 pF the lower doublet falls to 0.18 to 0.42 times f_un, and at
200 pF both doublets lie above it.

The ends of the load range and the low supply at ff_hot were each run once
on the extracted core (model-check record):

.. list-table::
   :header-rows: 1
   :widths: 30 24 23 23

   * - Point
     - Row
     - Model
     - Extracted
   * - ss_cold, 200 pF
     - phase margin >= 55 deg
     - 42.8 deg
     - 44.8 deg
   * - ss_cold, 20 pF
     - phase margin >= 55 deg
     - 95.3 deg
     - 97.0 deg
   * - ff_hot, 200 pF
     - phase margin >= 55 deg
     - 56.0 deg
     - 56.3 deg
   * - ff_hot, 20 pF
     - phase margin >= 55 deg
     - 109.6 deg, loop gain peak -3.0 dB
     - 110.1 deg, loop gain peak -3.6 dB
   * - ff_hot process and temperature, 1.62 V
     - DC gain >= 80 dB
     - 86.1 dB
     - 84.5 dB

A small-signal model cannot show large-signal behaviour, so the 400 mV step
was run on the extracted core at both ends of the load range. At 200 pF it
settles at every corner, in 459 ns at worst (ss_cold), with 11.5 % to 14.4 %
excursion, and at 20 pF it settles at every corner as well (load-ends
record). The phase margin at 200 pF and ss_cold is therefore a small-signal
shortfall outside the specification's 50 pF. The DC gain at ff_hot process
and temperature with 1.62 V is the point of the row ``dc_gain_supply``, met
with 84.5 dB. Note that the model-check record ran the phase margin at
200 pF only at ss_cold and ff_hot, so the model's shortfall at tt, ss_hot and
ff_cold has not been run on the extracted core.

Layout
------

.. figure:: railamp_core.png
   :width: 320px
   :alt: Drawn core of railamp

   The drawn core, written by ``make layout-png`` from the GDS of
   ``make layout``.

The whole amplifier is drawn by one Magic Tcl script with the kit's device
generators. The devices are placed in two columns to the right of a channel
of vertical trunks, and the passives in two columns to its left.

Stage 1 is a common-centroid array of two rows with dummies at both ends. Each
row holds the two halves in ABBA order, the second row mirrors the first, and
each half keeps its split-length pair on one diffusion strip. The split-node
sinks ``Mbp`` and ``Mbn`` form a row of their own in ABBA order, four
fingers of W 6.25 um each, with end dummies. The split-node sources ``Msp``
and ``Msn`` are in ABBA order, four fingers of W 20 um each, with end dummies
at L 2 um, in a ``vdd``-ringed well of their own, and the bias diode ``Mp2``
(two fingers of W 16 um with dummies) is placed below them. The stage-1 and
stage-2 mirror loads are interdigitated, the stage-1 mirror with end dummies
at L 1.5 um. The translinear stack devices are interdigitated with the output
devices. The ``gp`` sources ``Mip0`` to ``Mip5`` have two fingers of W 20 um
each, one in each of two rows, and each row has a guard ring of its own.
Every diffusion lies within 14.5 um of its guard ring, which the script
checks.

The inner passive column holds Rc2 and Cc2, a column of two units, and
below them Cfs, a 1 x 2 array with ``gp`` on its top plate, with Rfs beside
it. The outer column holds Rc1, Cc1 as a column of four units, and the bias
resistor. Cc1 and Cc2 keep their bottom plates on ``fb_p`` and ``fb_n``,
where the plate's capacitance meets a low impedance. The core measures
163.4 um by 165.2 um (26994 um2, 0.0270 mm2) and passes DRC and LVS (core
sign-off).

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
     - At ss, -40 C and 1.62 V (low resistors and capacitors) the stacks keep
       little saturation margin, 0.154 V at the stage 1 tail, 0.071 V at the
       stage 2 tail and 0.103 V at the source that feeds the NMOS stack
       (crossings record). A cascode does not fit, and the
       specification's 80 dB must come from three stages.
   * - Split-length sizing
     - Pair halves with a top device of W 60 um, L 0.35 um and a bottom
       device of W 20 um, L 1.2 um.
     - The top device stays near weak inversion and the bottom device in
       triode at every corner (split bench, design review, case N17). The
       pole at ``inn`` (Rf || Rin with the pair's gate capacitance, 0.23 pF
       to 0.25 pF at the crossings in the crossings record) stays at least
       6.5 times above the loop crossover (row ``inn_pole_margin``).
   * - Split-node current
     - A standing current of 25 uA through each top device, sunk at its split
       node by a matched nfet_01v8 sink and returned into its drain node by a
       matched pfet_01v8_lvt source from ``vbs``.
     - Without it, the current of Cc1 on the rising edge of a full-swing
       step pumps ``fb_p`` up, turns the ``inp`` top device off and opens the
       outer loop (design failures, "Full-swing step on the drawn core",
       design review, case N15). The sources see only the mirror diode's
       Vsg, so they are sized for a low Vdsat (case N20).
   * - Bypass of the floating source
     - Cfs (two 30 um units) in series with Rfs (L 0.51 um) from ``gp`` to
       ``gn``.
     - While the output NMOS sinks a few mA, the floating-source NMOS cuts
       off and ``gn`` adds an integrating pole inside the Cc1 loop, and the
       loop oscillates for small signals. The bypass keeps ``gn`` tied to
       ``gp`` at high frequency, and Rfs damps Cfs against the output stage
       (design failures, "Loop unstable while the output NMOS sinks a few
       mA", design review, case N16). It also makes ``gn`` follow ``gp`` on a
       falling edge, which brought the undershoot within 10 % (design
       failures, "Falling-edge undershoot after the split-node repair").
   * - Output drive guard in place of a clamp
     - A guard on ``gn`` pulls ``gn`` down when the output NMOS runs ahead of
       the loop on a large falling edge. It is a transient limit, and the DC
       drive is stated as measured (section Output drive).
     - ``gn`` is discharged only by its 60 uA sink while the output NMOS
       carries several mA, so the falling edge undershoots without the
       guard. A clamp conducts at the quiescent point and loads ``gp`` and
       ``gn``, which costs DC gain (design failures, "Undershoot of the
       400 mV step", design review, case N18).
   * - DC gain over the supply range
     - The stage-1 mirror is W 24 um, L 1.5 um and the ``gp`` source bank
       W 40 um, L 4 um a device. Stage 2 keeps its sizes.
     - The DC gain must hold 80 dB at both supply ends at every corner's
       process and temperature, and is lowest at ff, 105 C and 1.62 V
       (design review, case N19). Scaling stage 2 in W with L took the
       boosted gain margin below 6 dB (case N21). The mirror's width is set
       by its pole at the ff corners (design failures, "Mirror pole at the ff
       corners").
   * - Pole-zero placement
     - Rc1 and Rc2 are short (W 1.41 um, L 1.15 um and L 0.51 um), so that
       the zeros are set mostly by R_A and the capacitors. Each zero lies
       within 1.40 times its pole, but the lower doublet lies below f_un at
       four corners (section Poles and zeros).
     - A positive series resistor only lowers a zero, so it cannot put the
       zeros on p2 and p3 (design review, case N10). Rc2 is the shortest
       that the kit's generator draws clean, and keeps 6 dB of gain margin
       while the output PMOS sources 4 mA (design failures, "Gain margin at
       4 mA of source on the extracted core").
   * - Drawable passives
     - Every res_high_po is 1.41 um wide, and none is shorter than 0.51 um.
       Cc1 is an array of four 21 um cap_mim_m3_1 units, and Cc2 and Cfs are
       two 30 um units each, each with m on the kit device.
     - The kit's generators draw res_high_po only at widths of 0.35, 0.69,
       1.41, 2.85 and 5.73 um, and cap_mim_m3_1 only up to 30 um a side. A
       resistor of another width cannot match in LVS (design review, case
       N3). At L 0.5 um the resistor fails DRC (design failures, "Bypass
       resistor at L 0.5 um fails DRC").
   * - Compensation capacitors
     - Cc1 has four units and Cc2 two, about 3.6 pF each.
     - With the bypass in place, six units of Cc1 lift the boosted loop peak
       above 0 dB at the ff corners and lower the unity-gain frequency at
       ss_hot (design failures, "Cc1 at six units with the bypass", design
       review, case N23).
   * - Load
     - 50 pF. Steps settle from 20 pF to 200 pF, and a standing load current
       is allowed from 50 pF to 200 pF.
     - The gate of the laser bias-current sink is 50 pF. At 20 pF the loop
       oscillates once the output carries a standing current of a few mA
       (Operating conditions).

Minimum supply of the output stage
----------------------------------

The output stage needs the most supply at ss and -40 C, where the PMOS
translinear stack leaves ``vpcas`` at vdd minus two Vsg. ``vpcas`` must stay at
least 50 mV above the Vdsat of the device that sinks it, and the current
source that feeds the NMOS stack at ``vncas`` is held to the same 50 mV. The
headroom record gives both margins at ss_cold at two supplies. It was taken on
an earlier circuit whose translinear loops and their bias are those of the
present one.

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
specified supply of 1.62 V. On the present circuit the crossings record
reads the same margins within 4 mV, 0.113 V and 0.103 V at ss, -40 C and
1.62 V (low resistors and capacitors) and 0.468 V and 0.453 V at ss, -40 C
and 1.98 V (high resistors and capacitors).

Other margins of the present circuit are smaller at 1.62 V. At the four
crossings the ``gn`` sink and the reference keep 42 mV at ff, 105 C and
1.62 V and 67 mV at ss, -40 C and 1.62 V, and the stage 2 tail keeps 71 mV at
ss, -40 C and 1.62 V, all with low resistors and capacitors (crossings
record). Every row that runs at the crossings holds there except the loop
gain peak, which is pending.

Unmet and stretch rows
----------------------

In the sign-off run, ``signoff/railamp.toml`` ends in ``SIGNOFF OPEN``, which
means that every row that fails there stands on the pending list of the
project. The two failing rows are ``hf_peak_boost`` and
``doublets_beyond_ugf``. The drawn core (``signoff/railamp_core.toml``) ends
in ``SIGNOFF PASS``. With the release bars of ``signoff run --release`` no
item may be open, so no release can be cut while either row is pending. The
rows and cases below are unmet or open, and the two stretch rows are given
with them.

* The loop gain peak with one output device at 1.2 mA is -4.0 dB at ss_cold
  on the extracted core (sign-off run) and -5.2 dB at ss_hot on the schematic
  (variant ``bypass`` of the variants record), against the project's -6 dB,
  after the recorded attempts of the stability and variants records. At the
  crossings it reads -3.7 dB at ff, 105 C and 1.98 V with high resistors and
  capacitors, and -5.6 dB at ss, -40 C and 1.98 V (crossings record). The gain
  margin at all six boosted points and the kicks there are met (rows
  ``boost_gain_margin`` and ``boost_ring``).
* The lower doublet lies at 0.54 (ss_cold), 0.85 (ff_hot), 0.96 (ff_cold) and
  0.995 (ss_hot) times the unity-gain frequency, and at 1.02 at tt, so
  ``doublets_beyond_ugf`` is missed at four corners (section Poles and
  zeros).
* The PSRR at 1 MHz is a stretch row and is missed at every corner, 24.2 dB at
  tt, 22.0 dB at ss_hot and 26.5 dB at best (ff_cold). It gates nothing.
* The input noise at 1 MHz is a stretch row and is missed at two corners,
  31.0 nV/rtHz at ss_hot and 32.1 nV/rtHz at ff_hot against 30 nV/rtHz, with
  26.2 nV/rtHz at tt (design failures, "Input noise at the hot corners"). It
  gates nothing.
* At 20 pF the loop oscillates at every corner once the output carries a
  standing current of a few mA, 199 mV to 356 mV peak-to-peak at the worst
  boosted point (kick record). Steps without a standing current settle at
  20 pF (Operating conditions).
* The phase margin at 200 pF is 44.8 deg at ss_cold on the extracted core
  (model-check record), against the 55 deg that the specification sets at
  50 pF, although the 400 mV step settles there (section Load and supply).
  The model also puts it below 55 deg at 200 pF at tt, ss_hot and ff_cold.
* The fully differential variant with common-mode feedback in the output
  stage is not built.
