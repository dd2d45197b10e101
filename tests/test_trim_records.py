import pytest

from ratchop import trim_records
from ratchop.trim_records import read_samples, summary


def write_sample(folder, corner, sample, text):
    path = folder / "spec/trim" / f"{corner}_sample_{sample}"
    path.mkdir(parents=True)
    if text is not None:
        (path / "command.log").write_text(text)


def figures(code, ripple, corner_model, model):
    return (f"code = {code}\noffset_current_na = 243.998\nmodel_ripple_mv = {model}\n"
            f"model_ripple_corner_mv = {corner_model}\nripple_mv = {ripple}\n")


def test_largest_ripple_in_either_order(tmp_path):
    for order, folder in ((("12.4", "45.7"), tmp_path / "a"), (("45.7", "12.4"), tmp_path / "b")):
        write_sample(folder, "ss_n40C_1v62", 1, figures(-2, order[0], 10.4, 10.4))
        write_sample(folder, "ss_n40C_1v62", 2, figures(-4, order[1], 10.7, 9.9))
        lines = summary(read_samples(folder, 2))
        worst = 2 if order[1] == "45.7" else 1
        assert lines[0] == "ss_n40C_1v62: 2 samples, 0 failed"
        assert f"45.70 mV, sample {worst}, code {-4 if worst == 2 else -2}" in lines[1]
        assert lines[-1] == "  samples over 50 mV: none"


def test_corners_apart_and_over_the_limit(tmp_path):
    write_sample(tmp_path, "ss_n40C_1v62", 1, figures(3, 51.2, 8.0, 7.5))
    write_sample(tmp_path, "ff_85C_1v98", 1, figures(-1, 2.0, 1.5, 1.4))
    lines = summary(read_samples(tmp_path, 1))
    assert lines == ["ff_85C_1v98: 1 samples, 0 failed",
                     "  largest ripple after trim 2.00 mV, sample 1, code -1, model at the corner 1.50 mV, "
                     "model at the trim condition 1.40 mV",
                     "  samples over 50 mV: none",
                     "ss_n40C_1v62: 1 samples, 0 failed",
                     "  largest ripple after trim 51.20 mV, sample 1, code 3, model at the corner 8.00 mV, "
                     "model at the trim condition 7.50 mV",
                     "  samples over 50 mV: 1"]


def test_failures_are_listed(tmp_path):
    write_sample(tmp_path, "ss_n40C_1v62", 1, figures(0, 3.0, 2.0, 2.0))
    write_sample(tmp_path, "ss_n40C_1v62", 2, "trim: ngspice failed in confirm.sp: Timestep too small\n")
    write_sample(tmp_path, "ss_n40C_1v62", 3, figures(0, "nan", 2.0, 2.0))
    write_sample(tmp_path, "ss_n40C_1v62", 4, None)
    samples = read_samples(tmp_path, 5)
    lines = summary(samples)
    assert lines[0] == "ss_n40C_1v62: 5 samples, 4 failed"
    assert "sample 2 failed" in lines[1] and "Timestep too small" in lines[1]
    assert "sample 3 failed" in lines[2]
    assert "sample 4 failed" in lines[3] and "no log" in lines[3]
    assert lines[4] == "  sample 5 failed: never run"
    assert "3.00 mV, sample 1" in lines[5]


def test_main_fails_on_a_failed_sample(tmp_path, capsys):
    write_sample(tmp_path, "ff_85C_1v98", 1, figures(0, 3.0, 2.0, 2.0))
    assert trim_records.main(["trim_records", "--samples", "1", str(tmp_path)]) == 0
    assert trim_records.main(["trim_records", "--samples", "2", str(tmp_path)]) == 1
    assert "sample 2 failed: never run" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [[], ["--samples", "3"], ["--samples", "x", "folder"], ["--samples", "0", "folder"],
                                  ["folder"]])
def test_main_usage(argv):
    with pytest.raises(ValueError):
        trim_records.main(["trim_records"] + argv)


def test_empty_or_missing_folder(tmp_path):
    with pytest.raises(ValueError):
        read_samples(tmp_path, 3)
    with pytest.raises(ValueError):
        read_samples(tmp_path / "none", 3)
