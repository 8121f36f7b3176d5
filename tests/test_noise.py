import numpy as np
import pytest

from spicedata import DataError

FREQUENCY = np.logspace(-1, 7, 161)
DEVICES = """onoise_total = 1.5e-04
onoise_total.m.xdut.xloops.xota.xm1.msky130_fd_pr__nfet_01v8_lvt = 6.0e-05
onoise_total.m.xdut.xloops.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.0e-06
onoise_total_q.xdut.xloops.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40 = 5.0e-05
onoise_total_q.xdut.xloops.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_1overf = 4.9e-05
onoise_total_r.xdut.xloops.xrnet.xr2_0.x0.rbody = 1.5e-05
onoise_total_r.xdut.xloops.xrnet.xr2_0.x0.rbody_thermal = 1.5e-05
onoise_total_rsup = 4.5e-09
"""


def spectra(vref_density, iout_density=None):
    vref = {"frequency": FREQUENCY, "vref_density": np.broadcast_to(vref_density, FREQUENCY.shape).astype(float)}
    iout = {"frequency": FREQUENCY,
            "iout_density": np.full(FREQUENCY.size, 1e-12) if iout_density is None else iout_density}
    return vref, iout


def operating(vref=0.5):
    return {"vref_op": np.array([vref]), "iout_op": np.array([5e-6])}


def test_white_density_integrates_to_its_rms(scripts):
    vref, iout = spectra(300e-9)
    figures, _ = scripts.noise.measure(vref, iout, operating(), DEVICES)
    assert figures["vref_rms_uv"] == pytest.approx(300e-9 * np.sqrt(1e6 - 10) * 1e6, rel=2e-3)
    assert figures["vref_rms_lf_uv"] == pytest.approx(300e-9 * np.sqrt(10 - 0.1) * 1e6, rel=2e-3)
    assert figures["vref_1khz_nv"] == pytest.approx(300.0)
    assert figures["iout_rms_na"] == pytest.approx(1e-12 * np.sqrt(1e6 - 10) * 1e9, rel=2e-3)
    assert figures["iout_1khz_pa"] == pytest.approx(1.0)


def test_flicker_density_keeps_its_ratio_between_decades(scripts):
    # power falling as 1/f: the density falls by 10 over two decades, and each decade holds K ln 10
    k = 1e-12
    vref, iout = spectra(np.sqrt(k / FREQUENCY))
    figures, _ = scripts.noise.measure(vref, iout, operating(), DEVICES)
    assert figures["vref_10hz_nv"] / figures["vref_1khz_nv"] == pytest.approx(10.0, rel=1e-9)
    assert figures["vref_1khz_nv"] / figures["vref_100khz_nv"] == pytest.approx(10.0, rel=1e-9)
    assert figures["vref_rms_lf_uv"] == pytest.approx(np.sqrt(k * np.log(100)) * 1e6, rel=1e-9)
    assert figures["vref_rms_uv"] == pytest.approx(np.sqrt(k * np.log(1e5)) * 1e6, rel=1e-9)


def test_spot_density_interpolates_in_log_log(scripts):
    vref, iout = spectra(1e-6 * (FREQUENCY / 1e3) ** -0.25)
    figures, _ = scripts.noise.measure(vref, iout, operating(), DEVICES)
    assert figures["vref_100khz_nv"] == pytest.approx(1e3 * 100 ** -0.25, rel=1e-9)


def test_a_spectrum_short_of_the_band_fails(scripts):
    vref, iout = spectra(300e-9)
    for name in ("frequency", "vref_density"):
        vref[name] = vref[name][FREQUENCY <= 5e5]
    with pytest.raises(DataError, match="cover"):
        scripts.noise.measure(vref, iout, operating(), DEVICES)


def test_a_zero_density_fails(scripts):
    density = np.full(FREQUENCY.size, 300e-9)
    density[40] = 0.0
    vref, iout = spectra(density)
    with pytest.raises(DataError, match="not positive"):
        scripts.noise.measure(vref, iout, operating(), DEVICES)


def test_silent_resistors_fail(scripts):
    # KLU leaves the poly resistors without noise, which a device summary of zeros gives away
    silent = DEVICES.replace("= 1.5e-05", "= 0.0").replace("= 4.5e-09", "= 0.0")
    vref, iout = spectra(300e-9)
    with pytest.raises(DataError, match="no resistor makes noise"):
        scripts.noise.measure(vref, iout, operating(), silent)


def test_a_summary_without_resistors_fails(scripts):
    lines = [line for line in DEVICES.splitlines() if "_r" not in line]
    vref, iout = spectra(300e-9)
    with pytest.raises(DataError, match="no resistor"):
        scripts.noise.measure(vref, iout, operating(), "\n".join(lines))


def test_a_garbled_summary_line_fails(scripts):
    vref, iout = spectra(300e-9)
    with pytest.raises(DataError, match="does not parse|not a number"):
        scripts.noise.measure(vref, iout, operating(), DEVICES + "onoise_total.m.xdut.xm9 = 1.2e-0x5\n")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_share_leads_the_note_in_either_order(scripts, order):
    lines = DEVICES.splitlines()
    body = lines[1:][::order]
    vref, iout = spectra(300e-9)
    _, notes = scripts.noise.measure(vref, iout, operating(), "\n".join([lines[0], *body]))
    assert "xota.xm1.msky130_fd_pr__nfet_01v8_lvt 60 uV" in notes[0].split(", ")[0]


def test_off_the_working_point_fails_every_row(scripts):
    vref, iout = spectra(300e-9)
    figures, notes = scripts.noise.measure(vref, iout, operating(0.0), DEVICES)
    assert figures["vref_rms_uv"] == 1e6
    assert figures["vref_1khz_nv"] == 1e6
    assert "off the working point" in notes[0]


def write_run(write_wrdata, folder):
    vref, iout = spectra(300e-9)
    write_wrdata("noise_vref.dat", vref)
    write_wrdata("noise_iout.dat", iout)
    write_wrdata("noise_op.dat", {"sup": [1.8], **operating()})
    (folder / "noise_vref_devices.txt").write_text(DEVICES)


def test_the_script_reads_its_files(write_wrdata, run_script, parse_figures, tmp_path):
    write_run(write_wrdata, tmp_path)
    result = run_script("noise")
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["vref_100khz_nv"] == pytest.approx(300.0)


@pytest.mark.parametrize("missing", ["noise_vref.dat", "noise_iout.dat", "noise_op.dat", "noise_vref_devices.txt"])
def test_a_missing_file_fails(write_wrdata, run_script, tmp_path, missing):
    write_run(write_wrdata, tmp_path)
    (tmp_path / missing).unlink()
    result = run_script("noise")
    assert result.returncode != 0
    assert missing in result.stderr


def test_a_garbled_spectrum_file_fails(run_script, tmp_path, cases):
    for name in ("noise_vref.dat", "noise_iout.dat", "noise_op.dat"):
        (tmp_path / name).write_text((cases / "garbled.dat").read_text())
    (tmp_path / "noise_vref_devices.txt").write_text(DEVICES)
    result = run_script("noise")
    assert result.returncode != 0
