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

Stage 1 is an nfet_01v8_lvt pair whose halves are each split into a short
saturated top device (L 0.15 um) and a triode bottom device (L 1.2 um), loaded
by a pfet_01v8_lvt mirror. `out1` is the drain of the `inn` half and `out1d` the
mirror diode on the `inp` half. Stage 2 is an inverting nfet_01v8_lvt pair
whose output current enters `gp`. Stage 3 is a common-source pfet_01v8_lvt and
nfet_01v8_lvt output pair with a floating current source between `gp` and `gn`,
held by one translinear loop of each flavour at L 0.5 um. Cc1 (3.6 pF) runs
from `out` to `fb_p`, Cc2 (1.9 pF) from `gp` to `fb_n`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | 0 V |
| inp | input | non-inverting input, 0.9 V |
| inn | input | inverting input |
| out | output | 0.2 V to vdd - 0.2 V into 50 pF |
| ibias | input | 10 uA into the pin |

## Results

Every figure is from the schematic (xschem netlists with estimated wire loads),
in the gain of -1 with 20 kOhm res_high_po resistors and 50 pF. All come from
one run, `signoff run signoff/railamp.toml` at commit 241f85f. The corners are
tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 C and 105 C, high R and C),
ff_cold and ff_hot (1.98 V, -40 C and 105 C, low R and C).

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| DC open-loop gain | >= 80 dB | 87.2 dB | 84.0 dB, ss_cold | met |
| Unity-gain frequency | >= 8 MHz | 26.5 MHz | 20.7 MHz, ss_hot | met |
| Phase margin, gain of -1 loop | >= 55 deg | 97.9 deg | 75.8 deg, ss_cold | met |
| Settling, 400 mV step to 0.1 % | <= 500 ns | 197 ns | 238 ns, ss_hot | met |
| Incremental gain error, 0.2 V to vdd - 0.2 V | <= 0.5 % | 0.031 % | 0.052 %, ff_hot | met |
| Quiescent power (tt only) | <= 1.1 mW | 0.625 mW | | met |
| Offset sigma, 30 mismatch samples (tt only) | <= 4 mV | 2.78 mV | | met |
| Model unity-gain frequency against transistors | within 15 % | | | pending, no model yet |
| PSRR at 1 MHz (stretch) | >= 30 dB | 28.7 dB | 26.8 dB, ff_hot | missed |
| Input noise at 1 MHz (stretch) | <= 30 nV/rtHz | 16.6 nV/rtHz | 21.0 nV/rtHz, ss_hot | met |
| Loop gain positive at DC (own row) | +1 | +1 | +1, every corner | met |
| Step edges that do not settle (own row) | 0 | 0 | 0, every corner | met |
| Outer zero above the unity-gain frequency (own row) | >= 1 | 0.74 | 0.39, ff_hot | missed, pending |

A recorded run of 300 mismatch samples at tt (`runs/offset_300.txt`) gives an
offset sigma of 3.29 mV. No row has been measured on an extracted layout yet, because the core is not
drawn. The open items and their reasons are in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines, besides ngspice, xschem and Python 3. `signoff run
signoff/railamp.toml` runs every bench at every corner, the mismatch samples and
the planted faults, and holds each figure to the limits in
`signoff/railamp.limits.toml`, a copy of the locked specification. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. The present verdict
is `SIGNOFF OPEN`: everything that fails is on the pending list.

## Use

On a fresh machine with the tools above:

```
make typical    # every bench of the amplifier at the typical corner
make check      # netlists, pytest, signoff run and the pending list (the test command)
```

Both create the Python environment in `.venv` first. `signoff sim
signoff/railamp.toml BENCH --corner CORNER` runs one bench at one corner.

| Folder | Contents |
|---|---|
| schematics/ | the five leaf cells in xschem; `make netlists` writes build/netlist/ |
| spice/ | the hand-written top level `railamp` with its estimated wire loads |
| benches/ | ngspice testbenches: ac, loop, step, linearity, quiescent, offset, psrr, noise, headroom |
| railamp/ | the measurements that the benches' post-processing runs |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests, test inputs in tests/cases/, planted faults in tests/faults/ |
| runs/ | recorded runs outside the sign-off |
| doc/ | design review and design failures |
