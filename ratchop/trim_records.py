import re
import sys
from pathlib import Path

from . import measure

FIGURES = ["code", "ripple_mv", "model_ripple_corner_mv", "model_ripple_mv"]
LIMIT_MV = 50.0  # the specification's ripple after trim


def read_samples(folder, count):
    """Each sample's printed figures, or the reason it has none, from a trim run's folder.

    Samples 1 to count must be there at every corner that the folder holds.
    """
    samples = {}
    for path in Path(folder).glob("spec/trim/*_sample_*"):
        match = re.fullmatch(r"(.+)_sample_(\d+)", path.name)
        corner, sample = match[1], int(match[2])
        log = path / "command.log"
        text = log.read_text() if log.exists() else ""
        try:
            samples[(corner, sample)] = measure.printed_values(text, FIGURES)
        except ValueError as error:
            lines = [line for line in text.splitlines() if line.strip()]
            samples[(corner, sample)] = f"{error} ({lines[-1] if lines else 'no log'})"
    if not samples:
        raise ValueError(f"{folder}: no samples of the trim bench")
    for corner in {corner for corner, _ in samples}:
        for sample in range(1, count + 1):
            samples.setdefault((corner, sample), "never run")
    return samples


def summary(samples):
    """Lines for each corner: samples, failures, the largest ripple and the samples over the limit."""
    lines = []
    for corner in sorted({corner for corner, _ in samples}):
        runs = {sample: value for (name, sample), value in samples.items() if name == corner}
        done = {sample: value for sample, value in runs.items() if isinstance(value, dict)}
        failed = sorted(sample for sample in runs if sample not in done)
        lines.append(f"{corner}: {len(runs)} samples, {len(failed)} failed")
        for sample in failed:
            lines.append(f"  sample {sample} failed: {runs[sample]}")
        if done:
            worst = max(done, key=lambda sample: done[sample]["ripple_mv"])
            figures = done[worst]
            lines.append(f"  largest ripple after trim {figures['ripple_mv']:.2f} mV, sample {worst}, "
                         f"code {int(figures['code'])}, model at the corner {figures['model_ripple_corner_mv']:.2f} mV, "
                         f"model at the trim condition {figures['model_ripple_mv']:.2f} mV")
            over = sorted(sample for sample in done if done[sample]["ripple_mv"] > LIMIT_MV)
            lines.append(f"  samples over {LIMIT_MV:g} mV: {', '.join(map(str, over)) if over else 'none'}")
    return lines


def main(argv):
    if len(argv) < 4 or argv[1] != "--samples" or not argv[2].isdigit() or int(argv[2]) < 1:
        raise ValueError("usage: python3 -m ratchop.trim_records --samples N FOLDER...")
    samples = {}
    for folder in argv[3:]:
        samples.update(read_samples(folder, int(argv[2])))
    print("\n".join(summary(samples)))
    failed = [key for key, value in samples.items() if not isinstance(value, dict)]
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ValueError, OSError) as error:
        sys.exit(f"trim records: {error}")
