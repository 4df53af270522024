# Wake bench figures
from pathlib import Path

from issra import stimulus
from issra.readback import BITS, check_reads, column, crossing, level_at, load_waves, run_post


def figures(folder, expected, supply, prefix):
    folder = Path(folder)
    program = expected["programs"]["0"]
    reads = program["reads"]
    waves = load_waves(folder / "waves.txt")
    time = column(waves, "time")

    # release to ready
    release_at = stimulus.clkb_rise(program["extra"]["release"])
    release = crossing(time, column(waves, "v(sleep)"), supply / 2, release_at - 2e-9, -1)
    if release is None:
        raise ValueError("SLEEP never fell")
    ready = crossing(time, column(waves, "v(ready)"), supply / 2, release, +1)
    if ready is None:
        raise ValueError("READY never rose after release")

    # rails at release against the sleeping operating point at the start of the run
    results = {"wake_ns": (ready - release) * 1e9}
    errors = []
    for rail in ("vdda", "vddp"):
        name = f"v({prefix}.{rail})"
        at_release, resting = level_at(time, column(waves, name), release), float(column(waves, name)[0])
        results[f"{rail}_release_mv"] = at_release * 1e3
        results[f"{rail}_op_mv"] = resting * 1e3
        errors.append(abs(at_release - resting))
    results["rail_error_mv"] = max(errors) * 1e3

    # write enable latches, which power up with CLKA parked high and must stay cleared
    latches = [column(waves, f"v({prefix}.xwdec.we{byte})")[time >= release].max() for byte in (0, 1)]
    results["wea_latch_max_mv"] = float(max(latches)) * 1e3

    # first read and every held word
    first, _ = check_reads(waves, reads[:1], supply)
    correct, margin = check_reads(waves, reads, supply)
    results["first_read_bits_correct"] = first
    results["bits_correct"] = correct
    results["bits_read"] = len(reads) * BITS
    results["worst_margin_mv"] = margin * 1e3
    return results


def main():
    run_post("figures of the wake bench", "wake",
             lambda arguments, folder, expected, supply: figures(folder, expected, supply, arguments.prefix),
             prefix="xdut.xcore")


if __name__ == "__main__":
    main()
