"""Draws doc/channel.png from an ngspice run of testbench/channel_bench.sp."""

import argparse
import pathlib
import re
import subprocess
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import channel  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "testbench" / "channel_bench.sp"
MARK = 8e9


def bench_deck():
    """The bench with its includes made absolute and a wrdata of the three far-end DQ voltages."""
    text = BENCH.read_text()
    text = re.sub(r"(?im)^\.include\s+(\S+)", lambda m: f".include {(BENCH.parent / m[1]).resolve()}", text)
    if not re.search(r"(?im)^\.endc", text):
        raise ValueError(f"{BENCH} has no control block to add the wrdata to")
    wrdata = "wrdata ac.txt v(dq_c_dq) v(n1_c_dq) v(n2_c_dq)\n"
    return re.sub(r"(?im)^\.endc", lambda m: wrdata + m[0], text, count=1)


def run_bench(folder):
    (folder / "bench.sp").write_text(bench_deck())
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    printed = dict(re.findall(r"(?m)^(loss_8g_db|fext_8g_db)\s*=\s*(\S+)", log))
    if result.returncode or len(printed) != 2:
        raise RuntimeError(f"ngspice failed on the channel bench:\n{log[-2000:]}")
    return folder / "ac.txt", {name: float(value) for name, value in printed.items()}


def draw(data, printed, out):
    freq, vectors = channel.ac_vectors(channel.read_wrdata(data))
    through, from_n1, from_n2 = (channel.s21(vector) for vector in vectors)
    loss, crosstalk = channel.bench_figures(data, MARK)

    # the picture must carry the bench's own figures
    if abs(loss - printed["loss_8g_db"]) > 0.01 or abs(crosstalk - printed["fext_8g_db"]) > 0.01:
        raise RuntimeError(f"wrdata gives {loss:.3f} and {crosstalk:.3f} dB, the bench printed {printed}")

    ghz = freq / 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    top.plot(ghz, channel.db(through), color="tab:blue", label="DQ, pads included")
    top.plot([MARK / 1e9], [-loss], "o", color="black")
    top.annotate(f"{loss:.2f} dB loss at 8 GHz", (MARK / 1e9, -loss), xytext=(10, 10), textcoords="offset points")
    top.set_ylabel("S21 (dB)")

    bottom.plot(ghz, channel.db(from_n1), color="tab:orange", linewidth=0.8, label="from n1")
    bottom.plot(ghz, channel.db(from_n2), color="tab:green", linewidth=0.8, linestyle="--", label="from n2")
    bottom.plot(ghz, channel.db(channel.fext(from_n1, from_n2)), color="tab:red", label="|n1| + |n2|")
    bottom.plot([MARK / 1e9], [crosstalk], "o", color="black")
    bottom.annotate(f"{crosstalk:.1f} dB at 8 GHz", (MARK / 1e9, crosstalk), xytext=(12, -16), textcoords="offset points")
    bottom.set_ylabel("far-end crosstalk into DQ (dB)")
    bottom.set_xlabel("frequency (GHz)")

    for axes in (top, bottom):
        axes.axvline(MARK / 1e9, color="grey", linewidth=0.6)
        axes.grid(True, linewidth=0.4)
        axes.legend(loc="lower left", fontsize=8)
    bottom.set_xlim(0, 20)
    figure.suptitle("DQ channel, 50 ohm ports, 200 fF pads at every end (ngspice ac of channel_bench.sp)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)
    return loss, crosstalk


def main():
    parser = argparse.ArgumentParser(description="draw the channel's S21 and far-end crosstalk")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "channel.png")
    args = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        data, printed = run_bench(pathlib.Path(folder))
        loss, crosstalk = draw(data, printed, args.out)
    print(f"{args.out}: loss {loss:.2f} dB, far-end crosstalk {crosstalk:.1f} dB at 8 GHz")


if __name__ == "__main__":
    main()
