# railamp

railamp is a rail-to-rail-output, class-AB, three-stage CMOS operational
amplifier for SKY130 (sky130A). It drives the 50 pF gate of a laser bias-current
sink from one supply of 1.62 V to 1.98 V over -40 C to 105 C. The frequency
compensation is reversed nested indirect compensation: both compensation
currents return through the low-impedance middle nodes of a split-length
nfet_01v8_lvt input pair, with res_high_po resistors in series with the
cap_mim_m3_1 capacitors.

```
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
```

Stage 1 is an nfet_01v8_lvt pair (W 20 um) whose halves are each split into a
short saturated top device (L 0.15 um) and a triode bottom device (L 1.2 um),
loaded by a pfet_01v8_lvt mirror of 60 um2 a device. A 5 uA bleed sink on each
split node keeps both top devices conducting when the pair is overdriven, so
the split nodes stay low-impedance during a large step. `out1` is the drain of
the `inn` half and `out1d` the mirror diode on the `inp` half. Stage 2 is an
inverting nfet_01v8_lvt pair whose output current enters `gp`. Stage 3 is a
common-source pfet_01v8_lvt and nfet_01v8_lvt output pair with a floating
current source between `gp` and `gn`, biased at 60 uA and held by one
translinear loop of each flavour at L 0.5 um. A drive guard on `gn` (a 1/178
replica of the output NMOS, a sense device against a 1 uA sink and a pull-down)
starts to act at 2.4 mA to 3.4 mA of output current and bounds the undershoot
of large falling steps. Cc1 (5.4 pF, six 21 um units) runs from `out` to
`fb_p`, Cc2 (3.6 pF, two 30 um units) from `gp` to `fb_n`. The design notes are
in `doc/design_review.rst` and `doc/failures.rst`, and the datasheet, with
the model and the load and supply sweeps, is `doc/datasheet.rst`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | 0 V |
| inp | input | non-inverting input, 0.9 V |
| inn | input | inverting input |
| out | output | 0.2 V to vdd - 0.2 V into 50 pF (50 pF to 200 pF for large steps) |
| ibias | input | 10 uA into the pin |

## Results

Every binding row is judged on the extracted netlist of the drawn core, in the
gain of -1 with 20 kOhm res_high_po resistors and 50 pF, by one run of `make
check` (which runs `signoff run signoff/railamp.toml` and `signoff run
signoff/railamp_core.toml`) on a clean clone of commit c2d5c51. The corners
are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 105 C, high R and
C), ff_cold and ff_hot (1.98 V, -40 C and 105 C, low R and C). The whole check
took 3 min 51 s on 8 cores.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| DC open-loop gain | >= 80 dB | 85.3 dB | 81.8 dB, ff_hot | extracted | met |
| Unity-gain frequency | >= 8 MHz | 21.1 MHz | 16.4 MHz, ss_hot | extracted | met |
| Phase margin, gain of -1 loop | >= 55 deg | 100.5 deg | 84.1 deg, ss_cold | extracted | met |
| Settling, 400 mV step to 0.1 % | <= 500 ns | 272 ns | 337 ns, ff_hot | extracted | met |
| Incremental gain error, 0.2 V to vdd - 0.2 V | <= 0.5 % | 0.034 % | 0.096 %, ff_hot | extracted | met |
| Quiescent power (tt only) | <= 1.1 mW | 0.845 mW | | extracted | met |
| Offset sigma, 30 mismatch samples (tt only) | <= 4 mV | 2.97 mV | | extracted | met |
| Model unity-gain frequency against transistors | within 15 % | +6.5 % | +9.6 %, ss_cold | model and extracted | met |
| PSRR at 1 MHz (stretch) | >= 30 dB | 23.9 dB | 21.9 dB, ff_hot | extracted | missed |
| Input noise at 1 MHz (stretch) | <= 30 nV/rtHz | 18.5 nV/rtHz | 24.4 nV/rtHz, ff_hot | extracted | met |
| Settling of the drawn core (`railamp_core`) | <= 500 ns | 272 ns | 337 ns, ff_hot | extracted | met |
| Loop gain positive at DC (own row) | +1 | +1 | +1, every corner | extracted | met |
| Step edges that do not settle (own row) | 0 | 0 | 0, every corner | extracted | met |
| 800 mV step settled, 0.5 V to 1.3 V (own row) | 0 unsettled | 0 | 0, every corner | extracted | met |
| Excursion of the 400 mV step (own row) | <= 10 % | 16.2 % | 20.6 %, ff_hot | extracted | missed, pending |
| Boosted loop gain peak, 1.2 mA (own row) | <= -6 dB | -1.9 dB | +0.47 dB, ss_cold | extracted | missed, pending |
| Supply current spread, 30 samples (own row) | <= 0.10 | 0.031 | | extracted | met |
| Supply current, every sample (own row) | 258.8 uA to 690 uA | 437 uA to 488 uA | | extracted | met |
| Settling, every sample (own row) | <= 500 ns | 284 ns worst | | extracted | met |
| Output after power-up (own row) | within 5 mV | 2.4 mV | 3.3 mV, ss_cold | extracted | met |
| Supply current after power-up (own row) | within 2 % | | 0.0001 %, ss_cold | extracted | met |
| Lower zero within 1.5 times its pole (own row) | <= 1.5 | 2.24 | 2.46, ss_hot | fit to extracted | missed, pending |
| Both doublets above the unity-gain frequency (own row) | >= 1 | 0.55 | 0.39, ff_hot | fit to extracted | missed, pending |
| `gn` pole over the loop crossover (own row) | >= 5 | 9.98 | 5.33, ss_cold | model | met |
| Input pole at `inn` over the loop crossover (own row) | >= 5 | 17.1 | 8.65, ss_cold | model | met |
| Stage-1 mirror pole over the loop crossover (own row) | >= 5 | 16.0 | 12.5, ss_cold | model | met |

The drawn core measures 114.4 um by 222.7 um (0.0255 mm2, `signoff run
signoff/railamp_core.toml`: `railamp.area_um2=25537`) and passes DRC and LVS.
Figures that need device parameters come from the schematic through
`sim/schematic.toml` and say so: a recorded run of 300 mismatch samples at tt
gives an offset sigma of 3.19 mV (`runs/offset_300.txt`), the drive guard's
pull-down carries under 0.5 nA with the output at 0.2 V, 0.9 V and vdd - 0.2 V
(`guard` bench), and the saturation margins at ss_cold are at least 0.10 V
(`runs/headroom_ss_cold.txt`). On the schematic the excursion of the 400 mV
step is 7.3 % at worst (`runs/stability_attempts.txt`). Every step of 100 mV
to 800 mV settles at the five corners and the four crossings from 50 pF to
200 pF. At 20 pF the 800 mV step leaves a sustained oscillation
(`runs/large_step.txt`, schematic), and on the extracted core the 400 mV step
does so at tt, ff_cold and ff_hot (`runs/load_ends.txt`), so the load range
of the IP is 50 pF to 200 pF. At the crossings the DC gain falls to 78.8 dB at
ff, 105 C, 1.62 V (`runs/crossings.txt`), 77.6 dB on the extracted core
(`runs/model_checks.txt`).

The model rows come from the `model` bench of the same run. The model's unity-gain frequency lies within
-0.4 % to +9.6 % of the extracted core's at the five corners, and it predicts
the phase margin within 3 deg, the settling within 31 ns, the offset sigma
(3.10 mV at tt) and the noise at 1 MHz (18.3 nV/rtHz at tt). Its sweeps over
the load and the supply (`runs/load_sweep.txt`, `runs/supply_sweep.txt`)
show the phase margin at ss_cold falling below 55 deg above about 130 pF,
which the extracted core confirms with 49.0 deg at 200 pF
(`runs/model_checks.txt`), while the 400 mV step still settles there. The
open items and their reasons are in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, besides ngspice, xschem, Magic, netgen and Python 3. `signoff run
signoff/railamp.toml` runs every bench at every corner, the mismatch samples and
the planted faults, and holds each figure to the limits in
`signoff/railamp.limits.toml`, a copy of the locked specification. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. The present verdict
is `SIGNOFF OPEN`: everything that fails is on the pending list.
`signoff/railamp_core.toml` (kind analog) judges the drawn core with DRC, LVS,
capacitance extraction and the settling row at five corners, against
`signoff/railamp_core.limits.toml`, and ends in `SIGNOFF PASS`. The planted
faults are patches in `tests/faults/`: Cc1 drawn and netlisted as one unit
instead of six, which the phase margin row must catch, Rc1 drawn and
netlisted 11.5 um long instead of 1.15 um, which the model's `gn_pole_margin`
row must catch, and a via left out at the `ibias` end of the bias resistor,
which LVS must catch. `signoff run signoff/railamp.toml --release` applies the
release bars and names what still stands between the IP and a release. On a
clean clone of commit 8c0da23 (`make release-check`, `runs/release_check.txt`)
it ends in `SIGNOFF FAIL` on four rows: `hf_peak_boost`, `step_excursion`,
`doublet_split` and `doublets_beyond_ugf`. The project's own open items of
`signoff/pending` (large steps at 20 pF, the crossings, the differential
variant) stand besides them.

The `model` bench of `signoff/railamp.toml` is a command bench,
`python3 -m railamp.model.bench`. Its `cell` names `railamp`, the one drawn
cell, and the bench reads the five stages from their schematic netlists in
build/netlist/ (named on its command line), the corner from
`$SIGNOFF_HEADER` and the extracted core from `$SIGNOFF_NETLIST`.

## Use

On a fresh machine with the tools above, and Magic and netgen for the layout:

```
make typical      # every bench of signoff/railamp.toml at the typical corner
make check        # netlists, layout, pytest, both signoff runs and the pending list (the test command)
make layout       # the drawn core, build/layout/railamp.gds, and its LVS netlist
make layout-png   # doc/railamp_core.png from the GDS
make plots        # doc/bode.png and doc/step.png from the extracted core
make large-step   # steps of 100 mV to 800 mV at 20 pF to 200 pF, runs/large_step.txt
make load-ends    # the 400 mV step at 20 pF and 200 pF on the extracted core, runs/load_ends.txt
make crossings    # ac, loop, step, quiescent and headroom at the four crossings, runs/crossings.txt
make load-sweep   # the model from 20 pF to 200 pF at five corners, runs/load_sweep.txt, doc/load_sweep.png
make supply-sweep # the model from 1.62 V to 1.98 V at five corners, runs/supply_sweep.txt, doc/supply_sweep.png
make model-checks # the points where the sweeps predict a failing row, on the extracted core, runs/model_checks.txt
make release-check # signoff run signoff/railamp.toml --release, runs/release_check.txt
```

`signoff sim signoff/railamp.toml BENCH --corner CORNER` runs one bench at one
corner on the extracted core, `signoff sim sim/schematic.toml BENCH` the benches
that read device parameters (`split`, `devices`, `headroom`, `branch`, `guard`)
on the schematic.

| Folder | Contents |
|---|---|
| schematics/ | the five leaf cells in xschem; `make netlists` writes build/netlist/ |
| spice/ | the hand-written top level `railamp` |
| layout/ | the Magic Tcl script that draws the core, and the PNG writer |
| benches/ | ngspice testbenches |
| railamp/ | the measurements that the benches' post-processing and the records run, and the model (railamp/model/) |
| signoff/ | sign-off configurations, locked limits, pending list |
| sim/ | configurations of the project's own: schematic-only benches, crossings, large steps, load ends, model sweeps and checks |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| runs/ | recorded runs outside the sign-off |
| doc/ | datasheet and its plots (`doc/plots.py`), design review, design failures, the drawn core |
