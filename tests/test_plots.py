import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import numpy as np
import pytest

from farspan import plots

BITS = (8, 9, 10, 11)


def steering(code, leg, own):
    """Cells {1, 2, 4, 8, 16} of one trim as the sequencer drives them."""
    offset = code + 16
    if own:
        cells = {weight: leg and bool(offset & weight) for weight in (1, 2, 4, 8)}
        cells[16] = bool(offset & 16) if leg else True
    else:
        cells = {weight: leg and bool(offset & weight) for weight in (1, 2, 4, 8)}
        cells[16] = (not leg) and code < 0
    return cells


def sample(calen, az, legs, codes, own):
    levels = {"v(done)": 0.0, "v(calen)": float(calen), "v(az)": float(az)}
    for bit in BITS:
        levels[f"v(b{bit})"] = float(bit in legs)
        for weight, value in steering(codes[bit], bit in legs, bit == own).items():
            levels[f"v(t{bit}_{weight})"] = float(value)
    return levels


def sequence(final):
    """Start, then for each bit an auto-zero and a judge sample, then two codes after DONE."""
    codes = {bit: 0 for bit in BITS}
    samples = [sample(True, False, [], codes, 8)]
    for bit in BITS:
        samples.append(sample(True, True, [b for b in BITS if b < bit], codes, bit))
        codes[bit] = 8 if final[bit] < 8 else final[bit]
        samples.append(sample(True, False, [bit], codes, bit))
        codes[bit] = final[bit]
    samples.append(sample(False, False, list(BITS), codes, None))
    samples.append(sample(False, False, [], codes, None))
    return {name: np.array([s[name] for s in samples]) for name in samples[0]}


@pytest.mark.parametrize("final", [
    {8: -3, 9: 5, 10: 0, 11: -16},
    {8: 15, 9: -1, 10: -8, 11: 7},
])
def test_trim_codes_end_at_the_codes_that_were_steered(final):
    codes = plots.trim_codes(sequence(final))
    for bit in BITS:
        assert codes[bit][-1] == final[bit]


def test_start_cycle_is_not_read_as_a_negative_code():
    codes = plots.trim_codes(sequence({8: 2, 9: 2, 10: 2, 11: 2}))
    assert codes[8][0] == 0


def test_trial_code_shows_while_its_bit_is_judged():
    codes = plots.trim_codes(sequence({8: 3, 9: -5, 10: 1, 11: 0}))
    # the judge sample of bit 9 carries its trial of +8
    assert codes[9][4] == 8
    assert codes[9][5] == -5


def test_a_bit_never_calibrated_fails():
    levels = sequence({8: 0, 9: 0, 10: 0, 11: 0})
    levels = {name: values[:3] for name, values in levels.items()}
    with pytest.raises(plots.PlotError, match="never calibrated"):
        plots.trim_codes(levels)


def test_waveform_columns_by_name(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text(" time v(vout) v(done)\n 0 0.5 0\n 1e-6 0.25 1.8\n")
    columns = plots.read_columns(wave, ["time", "v(done)"])
    assert list(columns["v(done)"]) == [0, 1.8]


@pytest.mark.parametrize("text, message", [
    (" time v(vout)\n 0 0.5\n 1e-6 0.25\n", r"no column v\(done\)"),
    (" time v(done)\n 0 0.5\n 1e-6\n", "expected 2 numbers"),
    (" time v(done)\n 0 0.5\n 1e-6 abc\n", "not a line of numbers"),
    (" time v(done)\n 0 0.5\n", "fewer than two points"),
    ("", "empty"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    wave = tmp_path / "wave.txt"
    wave.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_columns(wave, ["time", "v(done)"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing waveform"):
        plots.read_columns(tmp_path / "wave.txt", ["time"])


def write_codes(path, rows=4096, header=None, value="0.1"):
    header = header or ",".join(plots.MODEL_COLUMNS)
    lines = [header] + [f"{code}," + ",".join([value] * 7) for code in range(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_model_codes_need_every_code(tmp_path):
    codes = tmp_path / "model_codes.csv"
    write_codes(codes)
    assert plots.read_model_codes(codes)["inl_1v0"].size == 4096
    write_codes(codes, rows=4000)
    with pytest.raises(plots.PlotError, match="codes 0 to 4095"):
        plots.read_model_codes(codes)
    write_codes(codes, header="code,vout,inl")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_model_codes(codes)
    write_codes(codes, value="nan")
    with pytest.raises(plots.PlotError, match="finite"):
        plots.read_model_codes(codes)


def test_model_draws_must_be_numbered_from_one(tmp_path):
    for sample in (1, 3):
        folder = tmp_path / f"tt_sample_{sample}"
        folder.mkdir()
        write_codes(folder / "model_codes.csv")
    with pytest.raises(plots.PlotError, match="are not 1 to 2"):
        plots.model_draws(tmp_path)
