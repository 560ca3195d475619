import numpy as np
import pytest

from farspan.linearity import SweepError, linearity, read_sweep, signed_worst

LSB = 244.140625e-6
CODES = np.arange(4096)


def with_bit_error(bit, error_lsb):
    levels = CODES * LSB
    levels[(CODES >> bit) & 1 == 1] += error_lsb * LSB
    return levels


def expected_at(levels, code, first=256, last=4095):
    lsb = (levels[last] - levels[first]) / (last - first)
    inl = (levels[code] - levels[first] - (code - first) * lsb) / lsb
    dnl = (levels[code] - levels[code - 1]) / lsb - 1
    return inl, dnl


# hand-worked: the endpoint line through codes 256 and 4095 tilts by error / 3839
@pytest.mark.parametrize("error, dnl_hand, inl_hand", [(2.0, 1.998438, 1.065868), (-2.0, -2.000521, -1.066979)])
def test_bit11_error_found_with_sign_and_code(error, dnl_hand, inl_hand):
    levels = with_bit_error(11, error)
    result = linearity(CODES, levels)

    code, dnl = result.worst_dnl()
    assert code == 2048
    assert np.sign(dnl) == np.sign(error)
    inl_2048, dnl_2048 = expected_at(levels, 2048)
    assert dnl == pytest.approx(dnl_2048, abs=1e-9)
    assert dnl == pytest.approx(dnl_hand, abs=1e-6)

    code, inl = result.worst_inl()
    assert code == 2048
    assert inl == pytest.approx(inl_2048, abs=1e-9)
    assert inl == pytest.approx(inl_hand, abs=1e-6)


def test_lsb_and_offset_follow_the_line():
    levels = 0.0123 + CODES * 2 * LSB
    result = linearity(CODES, levels)
    assert result.lsb == pytest.approx(2 * LSB, rel=1e-12)
    assert result.offset == pytest.approx(0.0123, abs=1e-12)
    assert np.max(np.abs(result.inl)) < 1e-9


def test_best_fit_matches_endpoint_on_a_straight_line():
    levels = -0.5 + CODES * LSB
    best = linearity(CODES, levels, fit="best")
    assert best.lsb == pytest.approx(LSB, rel=1e-9)
    assert np.max(np.abs(best.inl)) < 1e-6


def test_truncated_sweep_is_rejected():
    levels = CODES * LSB
    with pytest.raises(SweepError, match="every code"):
        linearity(CODES[:4000], levels[:4000])


def test_reordered_sweep_is_rejected():
    codes = CODES.copy()
    codes[[10, 11]] = codes[[11, 10]]
    with pytest.raises(SweepError):
        linearity(codes, CODES * LSB)


def test_nan_level_is_rejected():
    levels = CODES * LSB
    levels[300] = np.nan
    with pytest.raises(SweepError, match="finite"):
        linearity(CODES, levels)


def test_garbled_file_is_rejected(tmp_path):
    path = tmp_path / "sweep.txt"
    lines = [f"{code} {code * LSB:.9e}" for code in range(4096)]
    lines[17] = "17 0.00x41"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError, match=":18:"):
        read_sweep(path)


def test_file_round_trip(tmp_path):
    path = tmp_path / "sweep.txt"
    levels = with_bit_error(11, 2.0)
    path.write_text("# code level\n" + "\n".join(f"{code} {level:.12e}" for code, level in zip(CODES, levels)) + "\n")
    codes, read = read_sweep(path)
    assert linearity(codes, read).worst_dnl()[0] == 2048


@pytest.mark.parametrize("values, expected", [
    ([0.5, -0.7], (2, -0.7)),
    ([-0.7, 0.5], (1, -0.7)),
    ([0.7, -0.5], (1, 0.7)),
    ([-0.5, 0.7], (2, 0.7)),
])
def test_signed_worst_in_both_orders(values, expected):
    assert signed_worst([1, 2], values) == expected


def test_flat_sweep_has_no_lsb():
    with pytest.raises(SweepError, match="flat"):
        linearity(CODES, np.zeros(4096))


# A bit-8 error shows only in the step into code 256, the first code of the fit, and again at
# every later transition of bit 8 with the lower bytes' own sign.
@pytest.mark.parametrize("error", [1.5, -1.5])
def test_bit8_error_seen_at_the_first_fitted_code(error):
    levels = with_bit_error(8, error)
    result = linearity(CODES, levels)
    assert result.codes[0] == 256
    _, dnl_256 = expected_at(levels, 256)
    assert result.dnl[0] == pytest.approx(dnl_256, abs=1e-9)
    assert np.sign(result.dnl[0]) == np.sign(error)
    code, dnl = result.worst_dnl()
    assert code == 256 or abs(dnl) == pytest.approx(abs(result.dnl[0]), abs=1e-9)


def test_widened_codes_keep_the_fit():
    levels = with_bit_error(11, 2.0)
    narrow = linearity(CODES, levels)
    wide = linearity(CODES, levels, shown=(0, 4095))
    assert wide.lsb == narrow.lsb and wide.offset == narrow.offset
    assert np.array_equal(wide.codes, CODES)
    assert np.allclose(wide.inl[256:], narrow.inl) and np.allclose(wide.dnl[256:], narrow.dnl)
    assert wide.dnl[0] == 0.0
    with pytest.raises(SweepError, match="must hold"):
        linearity(CODES, levels, shown=(300, 4095))


# A parabola of 3 LSB from the centre to each end: the endpoint line leaves -3 LSB at the centre,
# while the least-squares line, computed here with numpy's own fit, takes a third of it off there.
def test_best_fit_on_a_known_bow():
    first, last = 256, 4095
    centre, half = (first + last) / 2, (last - first) / 2
    levels = CODES * LSB + 3.0 * LSB * ((CODES - centre) / half) ** 2
    endpoint = linearity(CODES, levels)
    best = linearity(CODES, levels, fit="best")
    code, inl = endpoint.worst_inl()
    assert inl == pytest.approx(-3.0, abs=1e-3) and abs(code - centre) <= 1
    slope, intercept = np.polyfit(CODES[first:], levels[first:], 1)
    expected = (levels[first:] - intercept - slope * CODES[first:]) / slope
    assert best.inl == pytest.approx(expected, abs=1e-6)
    assert best.inl[0] == pytest.approx(2.0, abs=0.01)
    assert best.inl[len(best.inl) // 2] == pytest.approx(-1.0, abs=0.01)
