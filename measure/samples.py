# ----------------------------------------------------------------------
# samples.py  Mismatch samples that keep every code, from adc_ramp runs
# ----------------------------------------------------------------------
import pathlib
import re
import sys

RUN = re.compile(r"_ramp_(\d+)(?:\.0)?_sample_(\d+)$")
RAMPS = (1, 2)


class SampleError(ValueError):
    pass


def read_missing(path):
    """Missing codes that one run's post.log lists."""
    counts = []
    listed = None
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("missing_codes ="):
            counts.append(int(line.split("=")[1]))
        elif line.startswith("missing codes:"):
            text = line.split(":", 1)[1].split()
            listed = [] if text == ["none"] else [int(code) for code in text]
    if len(counts) != 1 or listed is None or counts[0] != len(listed):
        raise SampleError(f"{path}: no consistent missing-code lines")
    return listed


def collect(folder):
    """{sample: {ramp: missing codes}} from the run folders under folder."""
    samples = {}
    for run in sorted(pathlib.Path(folder).iterdir()):
        match = RUN.search(run.name)
        if not run.is_dir() or not match:
            continue
        ramp, sample = int(match.group(1)), int(match.group(2))
        log = run / "post.log"
        if not log.exists():
            raise SampleError(f"{run}: no post.log, so the run did not finish")
        samples.setdefault(sample, {})[ramp] = read_missing(log)
    if not samples:
        raise SampleError(f"no mismatch runs under {folder}")
    for sample, ramps in samples.items():
        if sorted(ramps) != list(RAMPS):
            raise SampleError(f"sample {sample} has ramps {sorted(ramps)}, not {list(RAMPS)}")
    return samples


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m measure.samples RUN_FOLDER")
        return 2
    samples = collect(sys.argv[1])
    kept = 0
    for sample in sorted(samples):
        missing = [code for ramp in RAMPS for code in samples[sample][ramp]]
        kept += not missing
        print(f"sample {sample}: " + (" ".join(map(str, missing)) or "every code"))
    print(f"samples that keep every code: {kept} of {len(samples)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
