from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent


def write(path, vectors):
    names, columns = [], []
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


def main():
    # an integrator crossing at 1 MHz with a double pole at 4 MHz, and with a single pole
    frequency = np.logspace(0, 9, 91)
    s = 1j * frequency
    write(CASES / "loop_gain_double_pole.txt", {"frequency": frequency, "t": (1e6 / s) / (1 + s / 4e6) ** 2})
    write(CASES / "loop_gain_single_pole.txt", {"frequency": frequency, "t": (1e6 / s) / (1 + s / 4e6)})

    # 10 mV input step at 100 ns, 1.6 us record at 8 ns
    time = np.arange(0, 1602e-9, 8e-9)
    time[-1] = 1602e-9
    source = 0.9 + 0.01 * np.clip((time - 100e-9) / 2e-9, 0, 1)
    after = np.clip(time - 101e-9, 0, None)
    settled = 0.9 - 0.01 * (1 - np.exp(-after / 30e-9) * np.cos(2 * np.pi * 20e6 * after)) * (time > 101e-9)

    # a sustained 12.5 MHz oscillation of 40 mV peak-to-peak about 0.89 V, sampled on its peaks and troughs
    ringing = settled.copy()
    late = time >= 200e-9
    ringing[late] = 0.89 + 0.02 * np.cos(2 * np.pi * 12.5e6 * (time[late] - 200e-9))
    for name, output in [("kick_settled", settled), ("kick_ringing", ringing)]:
        write(CASES / f"{name}.txt", {"time": time, "v(out)": output, "v(vin_src)": source})

        # the same differential waveforms split about 0.9 V, with a common
        # mode of 3 mV that must cancel
        halves = {
            "time": time,
            "v(outp)": 0.903 + (output - 0.9) / 2,
            "v(outn)": 0.903 - (output - 0.9) / 2,
            "v(vip_src)": 0.9 + (source - 0.9) / 2,
            "v(vin_src)": 0.9 - (source - 0.9) / 2,
        }
        write(CASES / f"fd_{name}.txt", halves)

    # ends of the fully differential power-up runs (time, outp, outn, vocm,
    # i(vdd)); the run from the operating point draws 1 mA with both outputs
    # 1 mV above 0.9 V
    folder = CASES / "fd_powerup"
    folder.mkdir(exist_ok=True)
    ends = {
        "op": (0.901, 0.901, 0.9, 1.0e-3),
        "free": (0.901, 0.901, 0.9, 1.0e-3),
        "low": (0.896, 0.902, 0.9, 1.01e-3),
        "high": (0.905, 0.903, 0.9, 0.98e-3),
        "lowhigh": (0.901, 0.901, 0.9, 1.0e-3),
        "highlow": (0.901, 0.901, 0.9, 1.0e-3),
    }
    for start, (outp, outn, vocm, supply) in ends.items():
        rows = {"time": [0, 20e-6, 40e-6], "v(outp)": [0, 1.2, outp], "v(outn)": [0, 1.2, outn]}
        rows.update({"v(vocm)": [0, vocm, vocm], "i(vdd)": [0, -2 * supply, -supply]})
        write(folder / f"powerup_{start}.txt", rows)

    # the loop holds the output to 0.5 mV/mA up to 3 mA of source and 2 mA of
    # sink, beyond which it falls by 16 mV/mA and rises by 24 mV/mA
    folder = CASES / "drive"
    folder.mkdir(exist_ok=True)
    current = np.arange(0, 11) * 0.5e-3
    deviation = -0.5 * current - 16 * np.clip(current - 3e-3, 0, None)
    write(folder / "drive_source.txt", {"i-sweep": current, "v(out)": 0.9 + deviation})
    current = -np.arange(0, 9) * 0.5e-3
    deviation = 0.5 * -current + 24 * np.clip(-current - 2e-3, 0, None)
    write(folder / "drive_sink.txt", {"i-sweep": current, "v(out)": 0.9 + deviation})


if __name__ == "__main__":
    main()
