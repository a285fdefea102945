"""Datasheet curves from a whole sign-off run and the model sweeps.

python3 doc/plots.py RUN SWEEPS OUT

RUN is build/signoff/iris_lna/spec after `make check`, SWEEPS is build/sweeps after `make sweeps`.
"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STYLE = {"tt": "k-", "ss_cold": "b--", "ss_hot": "r--", "ff_cold": "b:", "ff_hot": "r:"}
BOLTZMANN = 1.380649e-23


def record(path):
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    rows = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return {name: [row[k] for row in rows] for k, name in enumerate(header)}


def phasor(data, name):
    return [complex(re, im) for re, im in zip(data[f"real({name})"], data[f"imag({name})"])]


def band(run, out):
    figure, (gain_axis, s11_axis, nf_axis) = plt.subplots(1, 3, figsize=(9, 3))
    for corner in CORNERS:
        data = record(run / "ac" / corner / "ac.dat")
        hz = data["frequency"]
        outp, outn, rfin = phasor(data, "v(outp)"), phasor(data, "v(outn)"), phasor(data, "v(rfin)")
        board, source = phasor(data, "v(brd)"), phasor(data, "v(src)")
        ghz = [f / 1e9 for f in hz]
        gain_axis.plot(ghz, [20 * math.log10(abs((p - n) / r)) for p, n, r in zip(outp, outn, rfin)],
                       STYLE[corner], label=corner)
        s11_axis.plot(ghz, [20 * math.log10(abs(2 * b / s - 1)) for b, s in zip(board, source)],
                      STYLE[corner])

        # NF against a 290 K source, from the model bench's .noise points
        noise = record(run / "model" / corner / "noise.dat")
        nf = []
        for onoise, inoise, source_noise in zip(noise["onoise_spectrum"], noise["inoise_spectrum"],
                                                noise["n_source"]):
            source290 = 4 * BOLTZMANN * 290 * 50 * (onoise / inoise) ** 2
            nf.append(10 * math.log10((source290 + onoise ** 2 - source_noise ** 2) / source290))
        nf_axis.plot([f / 1e9 for f in noise["frequency"]], nf, STYLE[corner])
    for axis, title, limit in ((gain_axis, "Gain (dB)", 12), (s11_axis, "S11 (dB)", -7),
                               (nf_axis, "NF (dB)", None)):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("GHz", fontsize=8)
        axis.axvspan(0.4, 2.0, color="0.94")
        if limit is not None:
            axis.axhline(limit, color="0.5", linewidth=0.8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    nf_axis.plot([1.0], [5.0], "v", color="0.5")
    gain_axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "band.png", dpi=100)


def table(path):
    with open(path) as channel:
        return list(csv.DictReader(channel))


def linearity(sweeps, out):
    figure, (iip3_axis, gain_axis) = plt.subplots(1, 2, figsize=(8, 3))
    band_rows = table(sweeps / "band.csv")
    compression_rows = table(sweeps / "compression.csv")
    for corner in CORNERS:
        rows = [row for row in band_rows if row["corner"] == corner]
        iip3_axis.plot([float(row["carrier_hz"]) / 1e9 for row in rows],
                       [min(float(row["iip3_low_dbm"]), float(row["iip3_high_dbm"])) for row in rows],
                       STYLE[corner], label=corner)
        rows = [row for row in compression_rows if row["corner"] == corner]
        gain_axis.plot([float(row["pin_dbm"]) for row in rows], [float(row["gain_db"]) for row in rows],
                       STYLE[corner])
    for row in table(sweeps / "check.csv"):
        if row["figure"] == "iip3_dbm":
            iip3_axis.plot(float(row["at"]) / 1e9, float(row["transistor"]), "ko", markersize=4)
        else:
            gain_axis.plot(float(row["at"]), float(row["transistor"]), "ko", markersize=4)
    iip3_axis.axhline(-12, color="0.5", linewidth=0.8)
    iip3_axis.set_title("IIP3, model (dots: transistors, tt)", fontsize=9)
    iip3_axis.set_xlabel("centre of the two tones (GHz)", fontsize=8)
    iip3_axis.set_ylabel("dBm", fontsize=8)
    gain_axis.set_title("Gain at 1 GHz, model (dots: transistors, tt)", fontsize=9)
    gain_axis.set_xlabel("available input power (dBm)", fontsize=8)
    gain_axis.set_ylabel("dB", fontsize=8)
    for axis in (iip3_axis, gain_axis):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    iip3_axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "linearity.png", dpi=100)


def wake(run, out):
    data = record(run / "wake" / "tt" / "wake.dat")
    ns = [t * 1e9 for t in data["time"]]
    figure, (current_axis, voltage_axis) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    current_axis.plot(ns, [1e3 * i for i in data["icsn"]], "b-", label="M_CSN")
    current_axis.plot(ns, [1e3 * i for i in data["icsp"]], "r--", label="M_CSP")
    current_axis.set_ylabel("CS current (mA)", fontsize=8)
    current_axis.legend(fontsize=7)
    voltage_axis.plot(ns, data["v(outp)"], "k-", label="OUTP")
    voltage_axis.plot(ns, data["v(outn)"], "g-", label="OUTN")
    voltage_axis.plot(ns, data["vcmt"], "c:", label="VCMT")
    voltage_axis.plot(ns, data["v(ready)"], "m-", linewidth=0.8, label="READY")
    voltage_axis.set_ylabel("V", fontsize=8)
    voltage_axis.set_xlabel("ns", fontsize=8)
    voltage_axis.legend(fontsize=7, ncol=4)
    for axis in (current_axis, voltage_axis):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
        axis.set_xlim(0, 545)
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=100)


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    run, sweeps, out = (Path(name) for name in sys.argv[1:])
    band(run, out)
    linearity(sweeps, out)
    wake(run, out)


if __name__ == "__main__":
    main()
