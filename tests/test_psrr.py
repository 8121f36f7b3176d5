import numpy as np
import pytest

from spicedata import DataError

SUPPLY = np.linspace(1.5, 1.95, 10)
FREQUENCY = np.logspace(0, 8, 33)


def dc_record(vref, tap=None):
    return {
        "supply": SUPPLY,
        "vref": np.asarray(vref, dtype=float),
        "tap": np.zeros(SUPPLY.size) if tap is None else np.asarray(tap, dtype=float),
    }


def ac_record(gain, frequency=FREQUENCY, vref_op=0.5):
    gain = np.broadcast_to(np.asarray(gain, dtype=complex), frequency.shape)
    supply = np.full(frequency.size, 1.0 + 0.5j)
    response = gain * supply
    return {
        "frequency": frequency,
        "vref_re": response.real, "vref_im": response.imag,
        "vdd_re": supply.real, "vdd_im": supply.imag,
        "vref_op": np.full(frequency.size, vref_op),
    }


def test_dc_rejection(scripts):
    vref = 0.5 + 1e-3 * (SUPPLY - 1.8)
    figures, _ = scripts.psrr.measure(dc_record(vref), ac_record(0.01))
    assert figures["dc_db"] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("gain, expected", [(0.01, 40.0), (-0.01j, 40.0), (2.0, -6.0206)])
def test_ac_rejection_keeps_its_sign(scripts, gain, expected):
    figures, _ = scripts.psrr.measure(dc_record(0.5 + 1e-4 * SUPPLY), ac_record(gain))
    assert figures["ac_1mhz_db"] == pytest.approx(expected, abs=1e-3)


def test_ac_rejection_interpolates_in_log_frequency(scripts):
    frequency = np.array([1e3, 5e5, 2e6, 1e7])
    figures, _ = scripts.psrr.measure(dc_record(0.5 + 1e-4 * SUPPLY), ac_record(0.01 * frequency / 1e5, frequency))
    assert figures["ac_1mhz_db"] == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_tap_shift_is_the_full_excursion(scripts, order):
    tap = np.linspace(-3e-6, 5e-6, SUPPLY.size)[::order]
    figures, _ = scripts.psrr.measure(dc_record(0.5 + 1e-4 * SUPPLY, tap), ac_record(0.01))
    assert figures["tap_shift_uv"] == pytest.approx(8.0)


def test_flat_vref_at_zero_fails_the_row(scripts, run_script, write_wrdata, parse_figures):
    figures, notes = scripts.psrr.measure(dc_record(np.zeros(SUPPLY.size)), ac_record(0.01))
    assert figures["dc_db"] == -1e6
    assert figures["ac_1mhz_db"] == -1e6

    write_wrdata("psrr_dc.dat", dc_record(np.zeros(SUPPLY.size)))
    write_wrdata("psrr_ac.dat", ac_record(0.01))
    result = run_script("psrr")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["dc_db"] == -1e6
    assert "inf" not in result.stdout


def test_flat_vref_at_the_working_point_is_an_error(scripts):
    with pytest.raises(DataError, match="flat"):
        scripts.psrr.measure(dc_record(np.full(SUPPLY.size, 0.5)), ac_record(0.01))


def test_operating_point_of_the_ac_run_is_checked(scripts):
    figures, _ = scripts.psrr.measure(dc_record(0.5 + 1e-4 * SUPPLY), ac_record(0.01, vref_op=0.0))
    assert figures["dc_db"] == -1e6


def test_ranges_must_be_covered(scripts):
    data = dc_record(0.5 + 1e-4 * SUPPLY)
    data["supply"] = np.linspace(1.5, 1.9, SUPPLY.size)
    with pytest.raises(DataError, match="cover"):
        scripts.psrr.measure(data, ac_record(0.01))
    with pytest.raises(DataError, match="1 MHz"):
        scripts.psrr.measure(dc_record(0.5 + 1e-4 * SUPPLY), ac_record(0.01, np.logspace(0, 5, 11)))


@pytest.mark.parametrize("order", [1, -1])
def test_least_rejection_over_the_band_is_the_worst_point(scripts, order):
    frequency = np.logspace(2, 8, 61)
    gain = np.full(frequency.size, 0.001 + 0j)
    inside = np.flatnonzero((frequency > 1e3) & (frequency < 1e6))
    worst = inside[::order][:2]
    gain[worst[0]] = 0.05
    gain[worst[1]] = 0.02
    figures, _ = scripts.psrr.measure(dc_record(0.5 + 1e-4 * SUPPLY), ac_record(gain, frequency))
    assert figures["ac_min_db"] == pytest.approx(-20 * np.log10(0.05), abs=1e-9)


def test_least_rejection_ignores_points_outside_the_band(scripts):
    frequency = np.logspace(2, 8, 61)
    gain = np.where((frequency < 1e3) | (frequency > 1e6), 0.5, 0.001) + 0j
    figures, _ = scripts.psrr.measure(dc_record(0.5 + 1e-4 * SUPPLY), ac_record(gain, frequency))
    assert figures["ac_min_db"] == pytest.approx(60.0, abs=0.01)
