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
```

Stage 1 is an nfet_01v8_lvt pair whose halves are each split into a short
saturated top device (W 60 um, L 0.35 um) and a triode bottom device (W 20 um,
L 1.2 um), loaded by a pfet_01v8_lvt mirror (W 24 um, L 1.5 um). Each top
device carries a standing current of 25 uA beyond the pair's signal current,
sunk at its split node (`fb_p`, `fb_n`) by a matched nfet_01v8 sink and
returned into `out1d` and `out1` by a matched pfet_01v8_lvt source biased from
`vbs`, so the split nodes stay low-impedance while a large step drives the
compensation currents. `out1` is the drain of the `inn` half and `out1d` the
mirror diode on the `inp` half. Stage 2 is an inverting nfet_01v8_lvt pair
whose output current enters `gp`. Stage 3 is a common-source pfet_01v8_lvt and
nfet_01v8_lvt output pair with a floating current source between `gp` and
`gn`, biased at 60 uA and held by one translinear loop of each flavour at
L 0.5 um. Cfs (two 30 um units) in series with Rfs bypasses the floating
source from `gp` to `gn`, so `gn` follows `gp` at high frequency also when the
output NMOS sinks several mA and the floating-source NMOS is cut off. A drive
guard on `gn` (a 1/178 replica of the output NMOS, a sense device against a
1 uA sink and a pull-down) limits the output NMOS current during large falling
steps. Cc1 (3.6 pF, four 21 um units) runs from `out` to `fb_p` through Rc1,
Cc2 (3.6 pF, two 30 um units) from `gp` to `fb_n` through Rc2. The design notes are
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
gain of -1 with 20 kOhm res_high_po resistors and 50 pF, by `signoff run
signoff/railamp.toml` and `signoff run signoff/railamp_core.toml` on commit
4e3205a. The corners are tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C
and 105 C, high R and C), ff_cold and ff_hot (1.98 V, -40 C and 105 C, low R
and C). Rows marked "own row" are the project's, with the project's limits.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| DC open-loop gain | >= 80 dB | 95.4 dB | 87.4 dB, ff_hot | extracted | met |
| Unity-gain frequency | >= 8 MHz | 19.8 MHz | 14.9 MHz, ss_hot | extracted | met |
| Phase margin, gain of -1 loop | >= 55 deg | 87.8 deg | 77.3 deg, ss_cold | extracted | met |
| Settling, 400 mV step to 0.1 % | <= 500 ns | 170 ns | 217 ns, ss_hot | extracted | met |
| Incremental gain error, 0.2 V to vdd - 0.2 V | <= 0.5 % | 0.012 % | 0.049 %, ff_hot | extracted | met |
| Quiescent power (tt only) | <= 1.1 mW | 0.935 mW | | extracted | met |
| Offset sigma, 30 mismatch samples (tt only) | <= 4 mV | 1.95 mV | | extracted | met |
| Model unity-gain frequency against transistors | within 15 % | +3.1 % | +5.7 %, ss_cold | model and extracted | met |
| PSRR at 1 MHz (stretch) | >= 30 dB | 24.2 dB | 22.0 dB, ss_hot | extracted | missed |
| Input noise at 1 MHz (stretch) | <= 30 nV/rtHz | 26.2 nV/rtHz | 32.1 nV/rtHz, ff_hot | extracted | missed |
| Settling of the drawn core (`railamp_core`) | <= 500 ns | 170 ns | 217 ns, ss_hot | extracted | met |
| Loop gain positive at DC (own row) | +1 | +1 | +1, every corner | extracted | met |
| Step edges that do not settle (own row) | 0 | 0 | 0, every corner | extracted | met |
| 800 mV step settled, 0.5 V to 1.3 V (own row) | 0 unsettled | 0 | 0, every corner | extracted | met |
| Full-swing step settled, 0.3 V to vdd - 0.3 V (own row) | 0 unsettled | 0 | 0, every corner | extracted | met |
| 400 mV step at 20 pF settled (own row) | 0 unsettled | 0 | 0, every corner | extracted | met |
| Excursion of the 400 mV step (own row) | <= 10 % | 0.0 % | 4.7 %, ff_cold | extracted | met |
| Excursion at 1.62 V and 1.98 V (own row) | <= 10 % | 0.0 % | 7.4 %, ff_cold at 1.62 V | extracted | met |
| DC gain at 1.62 V and 1.98 V (own row) | >= 80 dB | 93.9 dB at 1.62 V | 84.5 dB, ff_hot at 1.62 V | extracted | met |
| Gain margin at six boosted points (own row) | >= 6 dB | 6.8 dB | 6.7 dB, ff_hot | extracted | met |
| Ringing after a kick at six boosted points (own row) | <= 1 mV | 1.3e-8 mV | 1.3e-8 mV, ff_cold | extracted | met |
| Boosted loop gain peak, 1.2 mA (own row) | <= -6 dB | -5.3 dB | -4.0 dB, ss_cold | extracted | missed, pending |
| Supply current spread, 30 samples (own row) | <= 0.10 | 0.037 | | extracted | met |
| Supply current, every sample (own row) | 258.8 uA to 690 uA | 477 uA to 549 uA | | extracted | met |
| Settling, every sample (own row) | <= 500 ns | 177 ns worst | | extracted | met |
| Output after power-up (own row) | within 5 mV | 0.9 mV | 1.5 mV, ff_hot | extracted | met |
| Supply current after power-up (own row) | within 2 % | 0.0000 % | 0.0001 %, ff_cold | extracted | met |
| Lower zero within 1.5 times its pole (own row) | <= 1.5 | 1.17 | 1.40, ss_hot | fit to extracted | met |
| Both doublets above the unity-gain frequency (own row) | >= 1 | 1.02 | 0.54, ss_cold | fit to extracted | missed, pending |
| `gn` pole over the loop crossover (own row) | >= 5 | 35.7 | 6.4, ff_hot | model | met |
| Input pole at `inn` over the loop crossover (own row) | >= 5 | 7.8 | 6.5, ff_cold | model | met |
| Stage-1 mirror pole over the loop crossover (own row) | >= 5 | 6.9 | 5.7, ff_cold | model | met |

The drawn core measures 163.4 um by 165.2 um (0.0270 mm2, `signoff run
signoff/railamp_core.toml`: `railamp.area_um2=26994`) and passes DRC and LVS.
Figures that need device parameters come from the schematic through
`sim/schematic.toml` and say so. A recorded run of 300 mismatch samples at tt
on the schematic gives an offset sigma of 2.00 mV (`runs/offset_300.txt`).
Every step of 100 mV to 800 mV settles at the five corners and the four
crossings from 20 pF to 200 pF on the schematic (`runs/large_step.txt`), and
the 400 mV step settles at 20 pF and 200 pF at the five corners on the
extracted core (`runs/load_ends.txt`). At the crossings every row that runs
there is met, the DC gain is 85.8 dB at ff, 105 C, 1.62 V
(`runs/crossings.txt`), and 84.5 dB on the extracted core
(`runs/model_checks.txt`). The output drives at least 2.16 mA of DC sink
current (ff_hot) and 4.39 mA of source current (ss_hot) with the output
within 10 mV of 0.9 V (`runs/drive.txt`). With a standing load current of a
few mA at 20 pF the loop oscillates at every corner, while at 200 pF the
kicks at the same points settle (`runs/kick_load_ends.txt`), so
the load range is 50 pF to 200 pF for a standing load current and 20 pF to
200 pF for steps without one. The variants that the circuit left behind, with
the remedies tried for the falling-edge undershoot, are recorded in
`runs/variants.txt`.

The model rows come from the `model` bench of the same run. The model's
unity-gain frequency lies within +3.0 % to +5.7 % of the extracted core's at
the five corners. Its sweeps over the load and the supply
(`runs/load_sweep.txt`, `runs/supply_sweep.txt`) show the phase margin at
ss_cold falling below 55 deg above about 110 pF (42.8 deg at 200 pF), which
the extracted core confirms with 44.8 deg at 200 pF (`runs/model_checks.txt`),
while the 400 mV step still settles there (`runs/load_ends.txt`). The
specification holds the phase margin at 50 pF. The open items and their reasons are in
`signoff/pending`.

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
instead of four, which the phase margin row must catch, Rc1 drawn and
netlisted 11.5 um long instead of 1.15 um, which roughly doubles the loop
crossover and which the model's `inn_pole_margin` row must catch, and a via
left out at the `ibias` end of the bias resistor, which LVS must catch.
`.ci/run` runs `make check` on a clean clone. On commit be0e291 with an
empty HOME it passed in 5 min 24 s on 8 cores, with `SIGNOFF OPEN` for
`signoff/railamp.toml` and `SIGNOFF PASS` for `signoff/railamp_core.toml`.
`signoff run signoff/railamp.toml --release` applies the release bars and
names what still stands between the IP and a release
(`make release-check`, `runs/release_check.txt`). The rows `hf_peak_boost`
and `doublets_beyond_ugf` stand there, with the project's own open items of
`signoff/pending` (a standing load current at 20 pF, the stretch rows, the
differential variant) besides them.

The `model` bench of `signoff/railamp.toml` is a command bench,
`python3 -m railamp.model.bench`. Its `cell` names `railamp`, the one drawn
cell, and the bench reads the five stages from their schematic netlists in
build/netlist/ (named on its command line), the corner from
`$SIGNOFF_HEADER` and the extracted core from `$SIGNOFF_NETLIST`.

## Use

On a fresh machine with the tools above, and Magic and netgen for the layout:

```
make typical      # every bench of signoff/railamp.toml at the typical corner, with every figure and missed row
make check        # netlists, layout, pytest, both signoff runs and the pending list (the test command)
make layout       # the drawn core, build/layout/railamp.gds, and its LVS netlist
make layout-png   # doc/railamp_core.png from the GDS
make plots        # doc/bode.png and doc/step.png from the extracted core
make large-step   # steps of 100 mV to 800 mV at 20 pF to 200 pF, runs/large_step.txt
make load-ends    # the 400 mV step at 20 pF and 200 pF on the extracted core, runs/load_ends.txt
make crossings    # ac, loop, steps, quiescent and headroom at the four crossings, runs/crossings.txt
make load-sweep   # the model from 20 pF to 200 pF at five corners, runs/load_sweep.txt, doc/load_sweep.png
make supply-sweep # the model from 1.62 V to 1.98 V at five corners, runs/supply_sweep.txt, doc/supply_sweep.png
make model-checks # the points where the sweeps predict a failing row, on the extracted core, runs/model_checks.txt
make drive        # the largest DC output current each way on the extracted core, runs/drive.txt
make kick-load-ends # kicks at the boosted points at 20 pF and 200 pF on the extracted core, runs/kick_load_ends.txt
make offset-300   # offset over 300 mismatch samples at tt on the schematic, runs/offset_300.txt
make split        # split-node ratio, g_top / gm1 and the bottom device's Vds / Vdsat on the schematic, runs/split.txt
make variants     # variants of the circuit and the undershoot remedies on the schematic, runs/variants.txt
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
| railamp/ | the measurements that the benches' post-processing and the records run, the variant writer, and the model (railamp/model/) |
| signoff/ | sign-off configurations, locked limits, pending list |
| sim/ | configurations of the project's own: schematic-only benches, crossings, large steps, load ends, model sweeps and checks, variants |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| runs/ | recorded runs outside the sign-off |
| doc/ | datasheet and its plots (`doc/plots.py`), design review, design failures, the drawn core |
